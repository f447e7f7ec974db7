* gm bench body, shared by the kits

* bring the parameters into the control block
.csparam vsupply = {vdd}
.csparam dc_restarts = {dc_restarts}
.csparam gm_pred_c1_low = {gm_pred_c1_low}
.csparam gm_pred_c1_nom = {gm_pred_c1_nom}
.csparam gm_pred_c1_high = {gm_pred_c1_high}
.csparam gm_pred_c16_low = {gm_pred_c16_low}
.csparam gm_pred_c16_nom = {gm_pred_c16_nom}
.csparam gm_pred_c16_high = {gm_pred_c16_high}
.csparam gm_pred_c31_low = {gm_pred_c31_low}
.csparam gm_pred_c31_nom = {gm_pred_c31_nom}
.csparam gm_pred_c31_high = {gm_pred_c31_high}

* set supply and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias ib 0 {ibias}

* drive the inputs at VCM +- Vid/2, with 1 V of differential AC
Vid vid 0 dc 0 ac 1
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5

* hold the outputs at VCM; each source carries the current out of its pin
Voutp outp vcm 0
Voutn outn vcm 0

* Decode the state into the code bits and Vctrl, so that one sweep of the state visits every code
* at all three points and each step changes one bit or moves Vctrl by one point; state_slots.sp
* says how, and maps each state to its slot in the gm table.
Vstate state_in 0 0
.func order_of(s) = floor((s + 0.5) / 3) + 1
.func order_bit(s, k) = floor(order_of(s) / pow(2, k)) - 2 * floor(order_of(s) / pow(2, k + 1))
.func seat_of(s) = floor(s + 0.5) - 3 * floor((s + 0.5) / 3)
.func point_of(s) = order_bit(s, 0) * seat_of(s) + (1 - order_bit(s, 0)) * (2 - seat_of(s))
.func bit_of(s, k) = abs(order_bit(s, k) - order_bit(s, k + 1))
Bctrl vctrl 0 V = point_of(v(state_in)) < 0.5 ? {vctrl_low} : (point_of(v(state_in)) < 1.5 ? {vctrl_nom} : {vctrl_high})
Bb0 b0 0 V = {vdd} * bit_of(v(state_in), 0)
Bb1 b1 0 V = {vdd} * bit_of(v(state_in), 1)
Bb2 b2 0 V = {vdd} * bit_of(v(state_in), 2)
Bb3 b3 0 V = {vdd} * bit_of(v(state_in), 3)
Bb4 b4 0 V = {vdd} * bit_of(v(state_in), 4)

Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota

.include state_slots.sp

.control
set num_threads=1
set numdgt=10
set nobreak

* Keep every result in the constants plot, which is current before the first analysis
* and is read from any plot
let gm_signed = vector(93) * 0
let state = 0

* At ngspice's default reltol of 1e-3 the gates of the quad settle within a few tenths of a
* millivolt, a few per cent of Vb at the low Vctrl point, so every point is solved to 1e-5.
* abstol stays at ngspice's 1e-12 A. At 1e-13 A, dynamic gmin stepping failed at a code change
* on SG13G2 mismatch sample 3, and the transient operating point that ngspice fell back to put
* its DNL at 0.21 LSB against 0.035 LSB from .ac points; tighter still, it failed on more samples.
option reltol=1e-5 abstol=1e-12

if dc_restarts
  * DC sweep points would each start from scratch here, so take one .ac point at 1 kHz for each
  * state. Slow transient steps, as in the lin bench, read the 16-unit group 0.18 % high at
  * ss_cold on SKY130, where .ac points from the start and from scratch agreed within 1e-7.
  while state lt 93
    alter vstate dc = state
    ac lin 1 1k 1k
    let index = slot[state]
    let gm_signed[index] = real(0.5 * (i(voutp) - i(voutn)) / (v(inp) - v(inn)))
    destroy $curplot
    let state = state + 1
  end
else
  * Sweep the state with Vid at -5 mV and +5 mV inside each step, so that every operating
  * point starts from the one before. On SG13G2 at tt, at ss_cold and on two mismatch samples
  * the difference of the two currents was within 3e-5 of the .ac reading at every state, and
  * the third-order term of the quad adds about 1e-5.
  dc vid -5m 5m 10m vstate 0 92 1
  let vd = v(inp) - v(inn)
  let ihalf = 0.5 * (i(voutp) - i(voutn))
  let points = length(vd)
  if points ne 186
    echo "Error: the state sweep gave $&points points, not 186"
    quit 1
  end
  while state lt 93
    let index = slot[state]
    let low = 2 * state
    let high = low + 1
    let gm_signed[index] = (ihalf[high] - ihalf[low]) / (vd[high] - vd[low])
    let state = state + 1
  end
  destroy $curplot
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
