* lin bench body, shared by the kits

* bring the parameters into the control block
.csparam vsupply = {vdd}
.csparam vctrl_low = {vctrl_low}
.csparam vctrl_nom = {vctrl_nom}
.csparam vctrl_high = {vctrl_high}

* set supply, bias and Vctrl
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ib 0 {ibias}
Vctrl vctrl 0 {vctrl_nom}

* drive the inputs at VCM +- Vid/2
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5

* hold the outputs at VCM; each source carries the current out of its pin
Voutp outp vcm 0
Voutn outn vcm 0

* hold the code bits for the control block to set
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota

.control
set num_threads=1
set numdgt=10
set nobreak

* Keep every result in the constants plot, which is current before the first analysis
* and is read from any plot. Each sweep plot is destroyed once its figure is stored.
let gm_dev = vector(9) * 0 - 1
let case = 0

* sweep Vid at codes 1, 16 and 31 and each Vctrl point
foreach level low nom high
  alter vctrl dc = vctrl_$level
  foreach code 1 16 31
    alter vb0 dc = vsupply * ($code - 2 * floor($code / 2))
    alter vb1 dc = vsupply * (floor($code / 2) - 2 * floor($code / 4))
    alter vb2 dc = vsupply * (floor($code / 4) - 2 * floor($code / 8))
    alter vb3 dc = vsupply * (floor($code / 8) - 2 * floor($code / 16))
    alter vb4 dc = vsupply * floor($code / 16)

    * Step by 10 mV: on SKY130 each sweep point of the sized cell takes about 0.2 s, and
    * the central difference over 20 mV is still within 1e-4 of gm.
    dc vid -0.16 0.16 0.01
    * Take gm by central differences from -150 mV to +150 mV. Point 16 of the sweep
    * is Vid = 0 to within the rounding of the sweep's steps.
    let vd = v(inp) - v(inn)
    let ihalf = 0.5 * (i(voutp) - i(voutn))
    let gm = (ihalf[2,32] - ihalf[0,30]) / (vd[2,32] - vd[0,30])
    if abs(vd[16]) gt 1e-9 or abs(vd[31] - 0.15) gt 1e-9
      echo "Error: the Vid sweep misses 0 or 150 mV"
      quit 1
    end
    if gm[15] eq 0
      echo "Error: gm at Vid = 0 is zero at code $code, vctrl_$level"
      quit 1
    end
    let gm_dev[case] = 100 * vecmax(abs(gm / gm[15] - 1))
    let deviation = gm_dev[case]
    echo "lin_case $code vctrl_$level $&deviation"

    * list the sweep of code 16 at the nominal Vctrl point
    if $code eq 16 and case eq 4
      print vd ihalf
    end
    destroy $curplot
    let case = case + 1
  end
end

* stop unless every case gave its figure
if vecmin(gm_dev) lt 0
  echo "Error: a linearity case gave no figure"
  quit 1
end
let gm_dev_pct = vecmax(gm_dev)
print gm_dev_pct
.endc
