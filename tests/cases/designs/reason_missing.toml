# design whose tail current for each S of gm has an empty reason
kit = "sky130"

# Target and load
[target.gm_c16]
value = 3.2e-6
reason = "the trim study's 500 kHz sections need gm = 2 pi f0 C/2 with 2.04 pF on each line, so the filter sits at code 16 at the nominal Vctrl point"

[target.line_capacitance]
value = 2.04e-12
reason = "two OTA outputs meet at each integrator line, and each needs at least 1 pF to ground"

[target.load_capacitance]
value = 1.0e-12
reason = "the load on each output for the CMFB phase-margin row"

[target.output_swing]
value = 0.1
reason = "each output line swings 100 mV either way around VCM at the filter's largest signal"

# Hand choices of the sizer
[choice.vcm]
value = 0.95
reason = "the quad gates sit one level-shifter drop below VCM, and 0.95 V leaves the tail about 0.15 V at ss_cold while the shifter sinks stay saturated at -150 mV"

[choice.ibias]
value = 1.0e-6
reason = "reference current of the bench and of the trim study"

[choice.input_units]
value = 2
reason = "A = code/2 gives the target gm with a 7 uA tail; more input units would need a larger tail for the same gm"

[choice.tail_per_quad_gm]
value = 13.333333333333334
reason = ""

[choice.follower_ratio]
value = 1.0
reason = "1 uA keeps the level shifters in weak inversion, where Vb follows the log of the current ratio"

[choice.floor_ratio]
value = 0.3
reason = "a fixed 0.3 of the follower current in the M1 and M2 shifters sets Vb at the low Vctrl point by a current ratio, which keeps it five sigma above zero at ss_cold while the ratio holds at ff_hot; without it the steering pair's tail spread Vb at the low point 1.6 times between those corners"

[choice.steering_ratio]
value = 3.0
reason = "the VCTRL side adds up to 3 uA to the M1 and M2 shifters, a current ratio of 4 and Vb near 60 mV at the high point"

[choice.steered_sink_scale]
value = 4.0
reason = "the steered sinks and their diode take the follower sinks' width for each uA of the 4 uA steered current; at one reference width they left saturation at the far end of the linear range at ss_cold and the high Vctrl point, and gm fell 7 % there"

[choice.buffer_ratio]
value = 1.0
reason = "the buffer device of each mirror input carries 1 uA at all codes"

[choice.cmfb_ratio]
value = 2.0
reason = "each CMFB pair runs at 2 uA"

[choice.quad_length]
value = 4.5
reason = "the least quad length"

[choice.quad_width]
value = 2.239
reason = "the least quad width"

[choice.follower_width]
value = 3.0
reason = "the level shifters stay near weak inversion at 1 to 4 uA and drop the quad gates low enough for the tail"

[choice.follower_length]
value = 1.0
reason = "short enough for the shifters' pole to sit far above 20 MHz with the quad's gate load"

[choice.steering_width]
value = 2.0
reason = "the steering pair moves its whole tail over about 0.2 V of VCTRL"

[choice.bias_length]
value = 4.0
reason = "long bias devices keep the sinks saturated at 0.1 V and the mirror ratios exact"

[choice.nmos_reference_width]
value = 8.0
reason = "a wide reference keeps the NMOS sinks in weak inversion, so their saturation voltage stays near 0.08 V"

[choice.pmos_reference_width]
value = 16.0
reason = "16 um for each 1 uA keeps the PMOS copies in weak inversion, so the tail needs only about 0.1 V below VDD"

[choice.source_reference_width]
value = 4.0
reason = "the CMFB loads and the output sources take 4 um for each 1 uA, a quarter of the bias copies' width, so each source still saturates at about 0.15 V with a quarter of the gate area"

[choice.source_length]
value = 2.0
reason = "the PMOS output sources take 2 um, half the bias length, so that the trim devices on the CMFB node load it with little gate area"

[choice.trim_share]
value = 0.1
reason = "the CMFB trims a tenth of each source group, enough for the spread between the PMOS and NMOS copies, and its loop gain stays a tenth of the sources' own"

[choice.cascode_length]
value = 1.0
reason = "the cascodes need only a small drop, and 1 um keeps their gate capacitance low"

[choice.top_cascode_length]
value = 0.0
reason = "the units carry one cascode each"

[choice.unit_drain_margin]
value = 0.03
reason = "the units and the input units sit 30 mV above their saturation voltage at the worse of ss_cold and ff_hot"

[choice.source_drain_voltage]
value = 0.3
reason = "drop across each PMOS output source below its cascode"

[choice.vctrl_high_offset]
value = 0.2
reason = "at VCM + 0.2 V the steering pair has moved nearly all of its tail"

[choice.tune_target]
value = 4.6
reason = "the sizer predicts the code-16 tuning ratio; 4.6 leaves 15 % over the row's 4 for the prediction's error"

[choice.strong_inversion]
value = 0.2
reason = "M3 and M4 keep 0.2 V over threshold at the far end of the linear range; a quad probe with 0.13 V there deviated 6 % from its gm at rest, one with 0.24 V about 1 %"

[choice.compensation_side]
value = 5.0
reason = "a 5 by 5 um MIM capacitor on each mirror node, about 50 fF beside the units' gates"
