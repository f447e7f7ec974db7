* ac bench body, shared by the kits

* One instance serves every figure: 1 pF from each output to ground for the gain, the CMFB
* loop and the supply current, and a 1 mOhm short from each output to VCM, switched in by
* alter, for the gm bandwidth. The AC source moves between Vid and VCM.
.param cload = 1p

* supply and bias
Vdd vdd 0 {vdd}
Ibias ib 0 {ibias}
Vcm vcm 0 dc {vcm} ac 0
Vic ic 0 {vcm}

* Decode the state into the code bits and Vctrl as in the gm bench; state_slots.sp says how, and
* maps each state to its slot in the gain table and back.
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

* differential input around the common mode, 1 V of AC across the pair
Vid vid 0 dc 0 ac 1
Einp inp ic vid 0 0.5
Einn inn ic vid 0 -0.5

Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota
Cp outp 0 {cload}
Cn outn 0 {cload}
.nodeset v(outp)={vcm} v(outn)={vcm}

* outputs to VCM, open until the gm bandwidth case; each source carries the current out of its pin
Rp_hold outp hold_p 1e15
Rn_hold outn hold_n 1e15
Vp_hold hold_p vcm 0
Vn_hold hold_n vcm 0

* bring the start-up switch into the control block
.csparam dc_restarts = {dc_restarts}

.include state_slots.sp

.control
set num_threads=1
set numdgt=10

* solve every operating point to 1e-5, as in the gm bench
option reltol=1e-5 abstol=1e-12
set nobreak

* Keep every result in the constants plot, which is current before the first analysis
* and is read from any plot. Each analysis plot is destroyed once its figures are stored.
let gain_all = vector(93) * 0
let pm_all = vector(9) * 0 - 999
let unity_all = vector(9) * 0
let bw_c31 = vector(3) * 0 - 1
let idd_c31 = 0 - 1

let state = 0
if dc_restarts
  * DC sweep points would each start from scratch here, so take the gain from one .ac point at
  * 10 mHz, far below the output pole, for each state.
  while state lt 93
    alter vstate dc = state
    ac lin 1 10m 10m
    let index = slot[state]
    let gain_all[index] = db(abs((v(outp) - v(outn)) / (v(inp) - v(inn))))
    destroy $curplot
    let state = state + 1
  end
else
  * Sweep the state with Vid at -20 uV and +20 uV inside each step, so that every operating point
  * starts from the one before. At 50 dB the outputs move by 6 mV. On SG13G2 at tt and tt_cold
  * every gain was within 0.01 dB of an .ac point at 10 mHz, and at tt_cold each of those .ac
  * points fell back to gmin stepping, from the sizer's point and from a start at every net of
  * the solution alike.
  dc vid -20u 20u 40u vstate 0 92 1
  let vd = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let points = length(vd)
  if points ne 186
    echo "Error: the state sweep gave $&points points, not 186"
    quit 1
  end
  while state lt 93
    let index = slot[state]
    let low = 2 * state
    let high = low + 1
    let gain_all[index] = db(abs((vout[high] - vout[low]) / (vd[high] - vd[low])))
    let state = state + 1
  end
  destroy $curplot
end

* supply current at code 31 and the high Vctrl point
let target = state_of[92]
alter vstate dc = target
op
let idd_c31 = 0 - i(vdd)
destroy $curplot

* CMFB loop at codes 1, 16 and 31, and the gm bandwidth at code 31, at each Vctrl point
let case = 0
let point = 0
foreach level low nom high
  foreach code_word 1 16 31
    let code = $code_word
    let index = 31 * point + code - 1
    let target = state_of[index]
    alter vstate dc = target

    * move the AC source to VCM for the CMFB loop; the sweep starts below the output pole of code 1
    alter vid acmag = 0
    alter vcm acmag = 1
    ac dec 10 100m 1g
    let freq = real(frequency)
    let points = length(freq)
    alter vid acmag = 1
    alter vcm acmag = 0

    * CMFB loop gain from the closed loop: H is the output common mode over VCM, T = H/(1 - H)
    let h = 0.5 * (v(outp) + v(outn)) / v(vcm)
    let loop = h / (1 - h)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let loop_wrapped = 180 / pi * ph(loop)
    if loop_mag[0] le 1
      echo "Error: the CMFB loop gain is below 1 at 0.1 Hz at code $&code, vctrl_$level"
      quit 1
    end
    let crossing = 0 - 1
    let step = 1
    while step lt points
      if crossing lt 0 and loop_mag[step] lt 1
        let crossing = step
      end
      let step = step + 1
    end
    if crossing lt 0
      echo "Error: the CMFB loop gain stays above 1 up to 1 GHz at code $&code, vctrl_$level"
      quit 1
    end

    * interpolate the crossing on log magnitude against log frequency
    let above = crossing - 1
    let share = ln(loop_mag[above]) / (ln(loop_mag[above]) - ln(loop_mag[crossing]))
    let unity_all[case] = exp(ln(freq[above]) + share * (ln(freq[crossing]) - ln(freq[above])))
    * Take the phase at the crossing within one turn: the CMFB pair's finite common-mode
    * rejection bends H/(1 - H) at low frequency, where T is far above 1, but not near 1.
    let margin = 180 + loop_wrapped[above] + share * (loop_phase[crossing] - loop_phase[above])
    if margin gt 180
      let margin = margin - 360
    end
    if margin le -180
      let margin = margin + 360
    end
    let pm_all[case] = margin
    let unity = unity_all[case]
    echo "cmfb_case $&code vctrl_$level unity $&unity Hz margin $&margin deg"

    * gm bandwidth at code 31: the short-circuit gm 3 dB below its value at 1 kHz
    destroy $curplot
    if code eq 31
      alter rp_hold = 1m
      alter rn_hold = 1m
      ac dec 10 1k 1g
      alter rp_hold = 1e15
      alter rn_hold = 1e15
      let freq = real(frequency)
      let points = length(freq)
      let gm = mag(0.5 * (i(vp_hold) - i(vn_hold)) / (v(inp) - v(inn)))
      let falling = 0 - 1
      let step = 1
      while step lt points
        if falling lt 0 and gm[step] lt gm[0] / sqrt(2)
          let falling = step
        end
        let step = step + 1
      end
      if falling lt 0
        echo "Error: gm stays within 3 dB up to 1 GHz at vctrl_$level"
        quit 1
      end
      let above = falling - 1
      let share = (ln(gm[above]) - ln(gm[0] / sqrt(2))) / (ln(gm[above]) - ln(gm[falling]))
      let bw_c31[point] = exp(ln(freq[above]) + share * (ln(freq[falling]) - ln(freq[above])))
      let bandwidth = bw_c31[point]
      echo "gm_bw_case vctrl_$level $&bandwidth Hz"
      destroy $curplot
    end
    let case = case + 1
  end
  let point = point + 1
end

* list the gain of every code at each Vctrl point
let gain_code = vector(31) + 1
let gain_low = gain_all[0,30]
let gain_nom = gain_all[31,61]
let gain_high = gain_all[62,92]
print gain_code gain_low gain_nom gain_high

* stop unless every case gave its figure
if vecmin(pm_all) lt -900 or vecmin(bw_c31) lt 0 or idd_c31 le 0
  echo "Error: a case of the ac bench gave no figure"
  quit 1
end

* print the figures, worst over the codes and the three Vctrl points
let gain_min_db = vecmin(gain_all)
let gm_bw_c31_mhz = vecmin(bw_c31) / 1e6
let cmfb_pm_deg = vecmin(pm_all)
let idd_c31_ua = idd_c31 * 1e6
print gain_min_db gm_bw_c31_mhz cmfb_pm_deg idd_c31_ua
.endc
