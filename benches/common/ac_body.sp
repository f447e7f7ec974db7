* ac bench body, shared by the kits

* bring the parameters into the control block
.csparam vsupply = {vdd}
.csparam vctrl_low = {vctrl_low}
.csparam vctrl_nom = {vctrl_nom}
.csparam vctrl_high = {vctrl_high}

* One instance serves every figure: 1 pF from each output to ground for the gain, the CMFB
* loop and the supply current, and a 1 mOhm short from each output to VCM, switched in by
* alter, for the gm bandwidth. The AC source moves between Vid and VCM.
.param cload = 1p

* supply, bias and Vctrl
Vdd vdd 0 {vdd}
Ibias ib 0 {ibias}
Vcm vcm 0 dc {vcm} ac 0
Vic ic 0 {vcm}
Vctrl vctrl 0 {vctrl_nom}

* code bits for the control block to set
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

* differential input around the common mode, 1 V of AC across the pair
Vid vid 0 dc 0 ac 1
Einp inp ic vid 0 0.5
Einn inn ic vid 0 -0.5

Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota
Cp outp 0 {cload}
Cn outn 0 {cload}

* outputs to VCM, open until the gm bandwidth case; each source carries the current out of its pin
Rp_hold outp hold_p 1e15
Rn_hold outn hold_n 1e15
Vp_hold hold_p vcm 0
Vn_hold hold_n vcm 0

.control
set num_threads=1
set numdgt=10
set nobreak

* Keep every result in the constants plot, which is current before the first analysis
* and is read from any plot. Each analysis plot is destroyed once its figures are stored.
let gain_all = vector(93) * 0
let pm_all = vector(9) * 0 - 999
let unity_all = vector(9) * 0
let bw_c31 = vector(3) * 0 - 1
let idd_c31 = 0 - 1
let index = 0
let case = 0
let point = 0

foreach level low nom high
  alter vctrl dc = vctrl_$level
  let code = 1
  while code le 31
    alter vb0 dc = vsupply * (code - 2 * floor(code / 2))
    alter vb1 dc = vsupply * (floor(code / 2) - 2 * floor(code / 4))
    alter vb2 dc = vsupply * (floor(code / 4) - 2 * floor(code / 8))
    alter vb3 dc = vsupply * (floor(code / 8) - 2 * floor(code / 16))
    alter vb4 dc = vsupply * floor(code / 16)

    * take the gain at 10 mHz, far below the output pole
    ac lin 1 10m 10m
    let gain_all[index] = db(abs((v(outp) - v(outn)) / (v(inp) - v(inn))))
    destroy $curplot

    if code eq 1 or code eq 16 or code eq 31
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

    * supply current at code 31 and the high Vctrl point
    if code eq 31 and point eq 2
      op
      let idd_c31 = 0 - i(vdd)
      destroy $curplot
    end
    let code = code + 1
    let index = index + 1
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
