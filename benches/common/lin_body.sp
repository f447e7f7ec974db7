* lin bench body, shared by the kits

* bring the parameters into the control block
.csparam dc_restarts = {dc_restarts}

* set supply and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ib 0 {ibias}

* Drive the inputs at VCM +- Vid/2. The staircase serves the transient path below: Vid holds
* -160 mV to +160 mV in 10 mV steps, each for 0.9 s after a 0.1 s ramp, and is read at the end
* of each step, at 1 s, 2 s and so on.
Vid vid 0 dc 0 pwl(
+ 0 -0.16 1 -0.16 1.1 -0.15 2 -0.15 2.1 -0.14 3 -0.14 3.1 -0.13 4 -0.13 4.1 -0.12 5 -0.12 5.1 -0.11
+ 6 -0.11 6.1 -0.1 7 -0.1 7.1 -0.09 8 -0.09 8.1 -0.08 9 -0.08 9.1 -0.07 10 -0.07 10.1 -0.06 11 -0.06
+ 11.1 -0.05 12 -0.05 12.1 -0.04 13 -0.04 13.1 -0.03 14 -0.03 14.1 -0.02 15 -0.02 15.1 -0.01 16 -0.01 16.1 0
+ 17 0 17.1 0.01 18 0.01 18.1 0.02 19 0.02 19.1 0.03 20 0.03 20.1 0.04 21 0.04 21.1 0.05 22 0.05
+ 22.1 0.06 23 0.06 23.1 0.07 24 0.07 24.1 0.08 25 0.08 25.1 0.09 26 0.09 26.1 0.1 27 0.1 27.1 0.11
+ 28 0.11 28.1 0.12 29 0.12 29.1 0.13 30 0.13 30.1 0.14 31 0.14 31.1 0.15 32 0.15 32.1 0.16 33 0.16)
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5

* hold the outputs at VCM; each source carries the current out of its pin
Voutp outp vcm 0
Voutn outn vcm 0

* Decode the case into the code bits and Vctrl: case 3 p + j is code 1, 16 or 31 (j = 0, 1, 2)
* at point p (0 low, 1 nominal, 2 high)
Vcase case_in 0 0
.func point_of(c) = floor((c + 0.5) / 3)
.func code_of(c) = 1 + 15 * (floor(c + 0.5) - 3 * point_of(c))
.func bit_of(c, k) = floor(code_of(c) / pow(2, k)) - 2 * floor(code_of(c) / pow(2, k + 1))
Bctrl vctrl 0 V = point_of(v(case_in)) < 0.5 ? {vctrl_low} : (point_of(v(case_in)) < 1.5 ? {vctrl_nom} : {vctrl_high})
Bb0 b0 0 V = {vdd} * bit_of(v(case_in), 0)
Bb1 b1 0 V = {vdd} * bit_of(v(case_in), 1)
Bb2 b2 0 V = {vdd} * bit_of(v(case_in), 2)
Bb3 b3 0 V = {vdd} * bit_of(v(case_in), 3)
Bb4 b4 0 V = {vdd} * bit_of(v(case_in), 4)

Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota

.control
set num_threads=1
set numdgt=10
set nobreak

* Keep every result in the constants plot, which is current before the first analysis
* and is read from any plot
let gm_dev = vector(9) * 0 - 1

* Solve the currents to 1e-5: at ngspice's default reltol of 1e-3 the central difference over
* 20 mV moved the figure by 0.1 point
option reltol=1e-5 abstol=1e-12

if dc_restarts
  * A DC sweep would solve every point from scratch here, so step Vid through a transient of one
  * second a step instead and read the current at the end of each step. Such steps read the
  * 16-unit group's current 0.18 % off its DC value at ss_cold on SKY130, but the deviation is a
  * ratio within one code, and it matched the DC sweep of the earlier bench at every corner
  * within 1e-4 of its value.
  option method=gear
  let vd = vector(297)
  let ihalf = vector(297)
  let case = 0
  while case lt 9
    alter vcase dc = case
    tran 0.1 33 0 0.25
    let current = 0.5 * (i(voutp) - i(voutn))
    let differential = v(inp) - v(inn)

    * put both on a 0.1 s grid, on which the end of step k is point 10 (k + 1)
    linearize current differential
    let points = length(current)
    if points ne 331
      echo "Error: the transient of case $&case gave $&points grid points, not 331"
      quit 1
    end
    let step = 0
    while step lt 33
      let sample = 10 * (step + 1)
      let ihalf[33 * case + step] = current[sample]
      let vd[33 * case + step] = differential[sample]
      let step = step + 1
    end
    destroy $curplot
    destroy $curplot
    let case = case + 1
  end
else
  * Sweep Vid by 10 mV inside each of the nine cases, so that every operating point starts from
  * the one before
  dc vid -0.16 0.16 0.01 vcase 0 8 1
  let sweep_vd = v(inp) - v(inn)
  let sweep_ihalf = 0.5 * (i(voutp) - i(voutn))

  * keep both in the constants plot, as the transient path does, and drop the sweep
  set sweep_plot = $curplot
  setplot const
  let vd = {$sweep_plot}.sweep_vd
  let ihalf = {$sweep_plot}.sweep_ihalf
  destroy $sweep_plot
end
let points = length(vd)
if points ne 297
  echo "Error: the case sweep gave $&points points, not 297"
  quit 1
end

* take gm by central differences from -150 mV to +150 mV in each case; point 16 of a case is Vid = 0
let case = 0
foreach level low nom high
  foreach code 1 16 31
    let first = 33 * case
    let gm = (ihalf[first + 2, first + 32] - ihalf[first, first + 30]) / (vd[first + 2, first + 32] - vd[first, first + 30])
    if abs(vd[first + 16]) gt 1e-9 or abs(vd[first + 31] - 0.15) gt 1e-9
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
    let case = case + 1
  end
end

* list the sweep of code 16 at the nominal Vctrl point, to ten digits
setplot const
let lin_vd = vd[132,164]
let lin_ihalf = ihalf[132,164]
print lin_vd lin_ihalf

* stop unless every case gave its figure
if vecmin(gm_dev) lt 0
  echo "Error: a linearity case gave no figure"
  quit 1
end
let gm_dev_pct = vecmax(gm_dev)
print gm_dev_pct
.endc
