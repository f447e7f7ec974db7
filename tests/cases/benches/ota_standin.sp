* Behavioural OTA stand-in for the bench measurement tests

* Test fixture only. The deck sets every figure through global parameters, so that the test
* computes it in closed form: gm_LEVEL (S per code step), gm_base (S at every code), gm_step (S
* added from code step_code up), cubic (1/V^2) and cubic_tilt of the input stage, bw_LEVEL and
* cm_LEVEL (Hz), bw_tilt, cm_tilt, gcm, gd, rout, rout_noisy, idd_fixed, idd_code, idd_vctrl,
* rbias, and split_low and split_high between the three Vctrl points.
.subckt ota VDD VSS INP INN OUTP OUTN VCM VCTRL IBIAS B0 B1 B2 B3 B4
.param cnode = 1p
.func pick(low, nom, high) {V(VCTRL, VSS) < split_low ? low : (V(VCTRL, VSS) < split_high ? nom : high)}

* decode the bits, high = VDD
Bcode code VSS V = (V(B0, VSS) + 2 * V(B1, VSS) + 4 * V(B2, VSS) + 8 * V(B3, VSS) + 16 * V(B4, VSS)) / V(VDD, VSS)

* Put the gm pole on an internal node, at bw_LEVEL for code 31 and higher for lower codes. Both
* sources share one scale, so V(x) at DC is exactly v + a v^3 for v = V(INP, INN), with
* a = cubic (1 + cubic_tilt (code - 16) / 15).
Bgm_in VSS x I = 2 * pi * cnode * pick(bw_low, bw_nom, bw_high) * (1 + bw_tilt * (31 - V(code, VSS)) / 30)
+ * (V(INP, INN) + cubic * (1 + cubic_tilt * (V(code, VSS) - 16) / 15) * V(INP, INN) * V(INP, INN) * V(INP, INN))
Bgm_load x VSS I = 2 * pi * cnode * pick(bw_low, bw_nom, bw_high) * (1 + bw_tilt * (31 - V(code, VSS)) / 30) * V(x, VSS)
Cgm x VSS {cnode}

* set gm in S on node gm, code times gm_LEVEL plus gm_base, and gm_step from step_code up
Bgm gm VSS V = V(code, VSS) * pick(gm_low, gm_nom, gm_high) + gm_base + (V(code, VSS) > step_code - 0.5 ? gm_step : 0)

* output currents
Bout_p VSS OUTP I = V(gm, VSS) * V(x, VSS)
Bout_n OUTN VSS I = V(gm, VSS) * V(x, VSS)

* output loads
* Return the resistors to VSS, not to the VCM pin. A path from VCM to the outputs outside the
* loop would make the bench's T = H/(1 - H) differ from the loop gain set here.
Rout_p OUTP VSS {rout} noisy={rout_noisy}
Rout_n OUTN VSS {rout} noisy={rout_noisy}
Bdiff OUTP OUTN I = gd * V(code, VSS) * V(code, VSS) * V(OUTP, OUTN)

* CMFB error through a second pole at cm_LEVEL, tilted with the code
Bcm_in VSS y I = 2 * pi * cnode * pick(cm_low, cm_nom, cm_high) * (1 + cm_tilt * (V(code, VSS) - 16) / 15) * (V(VCM, VSS) - 0.5 * (V(OUTP, VSS) + V(OUTN, VSS)))
Bcm_load y VSS I = 2 * pi * cnode * pick(cm_low, cm_nom, cm_high) * (1 + cm_tilt * (V(code, VSS) - 16) / 15) * V(y, VSS)
Ccm y VSS {cnode}

* equal CMFB currents into both outputs
Bcm_p VSS OUTP I = gcm * V(y, VSS)
Bcm_n VSS OUTN I = gcm * V(y, VSS)

* supply current and bias input
Bsupply VDD VSS I = idd_fixed + idd_code * V(code, VSS) + idd_vctrl * V(VCTRL, VSS)
Rbias VDD IBIAS {rbias}
.ends
