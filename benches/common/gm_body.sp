* gm bench body, shared by the kits

* bring the parameters into the control block
.csparam vsupply = {vdd}
.csparam vctrl_low = {vctrl_low}
.csparam vctrl_nom = {vctrl_nom}
.csparam vctrl_high = {vctrl_high}
.csparam gm_pred_c1_low = {gm_pred_c1_low}
.csparam gm_pred_c1_nom = {gm_pred_c1_nom}
.csparam gm_pred_c1_high = {gm_pred_c1_high}
.csparam gm_pred_c16_low = {gm_pred_c16_low}
.csparam gm_pred_c16_nom = {gm_pred_c16_nom}
.csparam gm_pred_c16_high = {gm_pred_c16_high}
.csparam gm_pred_c31_low = {gm_pred_c31_low}
.csparam gm_pred_c31_nom = {gm_pred_c31_nom}
.csparam gm_pred_c31_high = {gm_pred_c31_high}

* set supply, bias and Vctrl
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ib 0 {ibias}
Vctrl vctrl 0 {vctrl_nom}

* drive the inputs at VCM +- Vid/2, with 1 V of differential AC
Vid vid 0 dc 0 ac 1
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
* and is read from any plot. Each analysis plot is destroyed once its gm is stored.
let gm_signed = vector(93) * 0
let index = 0

* measure gm at 1 kHz for codes 1 to 31 at each Vctrl point
foreach level low nom high
  alter vctrl dc = vctrl_$level
  let code = 1
  while code le 31
    alter vb0 dc = vsupply * (code - 2 * floor(code / 2))
    alter vb1 dc = vsupply * (floor(code / 2) - 2 * floor(code / 4))
    alter vb2 dc = vsupply * (floor(code / 4) - 2 * floor(code / 8))
    alter vb3 dc = vsupply * (floor(code / 8) - 2 * floor(code / 16))
    alter vb4 dc = vsupply * floor(code / 16)
    ac lin 1 1k 1k
    let gm_signed[index] = real(0.5 * (i(voutp) - i(voutn)) / (v(inp) - v(inn)))
    destroy $curplot
    let code = code + 1
    let index = index + 1
  end
end

* list every gm with its sign, one row per code
let gm_code = vector(31) + 1
let gm_low = gm_signed[0,30]
let gm_nom = gm_signed[31,61]
let gm_high = gm_signed[62,92]
print gm_code gm_low gm_nom gm_high

* stop when gm vanishes or changes sign anywhere in the table
if vecmax(gm_signed) * vecmin(gm_signed) le 0
  echo "Error: gm vanishes or changes sign between codes or Vctrl points"
  quit 1
end
let gm_all = abs(gm_signed)

* take ratio, monotonicity and DNL at each Vctrl point
let ratios = vector(3)
let flat_steps = vector(3)
let dnl = vector(3)
let gm_c1 = vector(3)
let gm_c16 = vector(3)
let gm_c31 = vector(3)
let point = 0
while point lt 3
  let gm = gm_all[31 * point, 31 * point + 30]
  let rise = gm[1,30] - gm[0,29]
  let lsb = (gm[30] - gm[0]) / 30
  let ratios[point] = gm[30] / gm[0]
  let flat_steps[point] = 30 * mean(rise le 0)
  let dnl[point] = vecmax(abs(rise - lsb)) / abs(lsb)
  let gm_c1[point] = gm[0]
  let gm_c16[point] = gm[15]
  let gm_c31[point] = gm[30]
  let point = point + 1
end

* gather the predictions in the order low, nom, high
let pred_c1 = vector(3)
let pred_c1[0] = gm_pred_c1_low
let pred_c1[1] = gm_pred_c1_nom
let pred_c1[2] = gm_pred_c1_high
let pred_c16 = vector(3)
let pred_c16[0] = gm_pred_c16_low
let pred_c16[1] = gm_pred_c16_nom
let pred_c16[2] = gm_pred_c16_high
let pred_c31 = vector(3)
let pred_c31[0] = gm_pred_c31_low
let pred_c31[1] = gm_pred_c31_nom
let pred_c31[2] = gm_pred_c31_high

* print the figures over the three Vctrl points
let ratio_31_1 = vecmin(ratios)
let nonmonotonic_steps = flat_steps[0] + flat_steps[1] + flat_steps[2]
let dnl_lsb = vecmax(dnl)
let tune_ratio_c16 = gm_c16[2] / gm_c16[0]
let pred_err_c1_pct = 100 * vecmax(abs(gm_c1 / pred_c1 - 1))
let pred_err_c16_pct = 100 * vecmax(abs(gm_c16 / pred_c16 - 1))
let pred_err_c31_pct = 100 * vecmax(abs(gm_c31 / pred_c31 - 1))
print ratio_31_1 nonmonotonic_steps dnl_lsb tune_ratio_c16
print pred_err_c1_pct pred_err_c16_pct pred_err_c31_pct
.endc
