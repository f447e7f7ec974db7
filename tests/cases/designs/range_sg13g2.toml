# SG13G2 design with its target as a gm range: copied from the kit's design file with only the target changed
kit = "ihp-sg13g2"

# Target and load
[target.gm_range]
value = [0.12e-6, 14e-6]
reason = "a second target for the tests, as a filter designer states it: the least gm at code 1 and the low Vctrl point and the greatest at code 31 and the high point, above the design file's own reach"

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
value = 0.6
reason = "mid-supply; the quad gates sit one level-shifter drop below it, near 0.2 V"

[choice.ibias]
value = 1.0e-6
reason = "reference current of the bench and of the trim study"

[choice.input_units]
value = 6
reason = "six input units raise the mirror node's pole, because they add input gm at little more gate load than the 31 output units already give; with four, the gm bandwidth fell to 16 MHz at the hot corners"

[choice.tail_per_quad_gm]
value = 8.333333333333334
reason = "the tail takes 8.33 A for each S of the quad pair's gm at code 16 and the nominal Vctrl point, the target gm_c16 times the input units over 16 (10 uA at 3.2 uS and six input units), so that the quad keeps its overdrive at every target; 10 uA gives the quad that reaches the target gm with A = code/6 the overdrive of the strong-inversion term at the larger Vb of the high point, and 1 dB more DC gain at code 1 than 12 uA in the ac bench of trial designs"

[choice.follower_ratio]
value = 1.0
reason = "1 uA keeps the level shifters near weak inversion, where Vb follows the log of the current ratio"

[choice.floor_ratio]
value = 0.35
reason = "a fixed 0.35 of the follower current in the M1 and M2 shifters sets Vb at the low Vctrl point by a current ratio, five sigma above zero at ss_cold; without it the steering pair's tail spread Vb at the low point 3.4 times between ss_cold and ff_hot"

[choice.steering_ratio]
value = 5.0
reason = "the VCTRL side adds up to 5 uA to the M1 and M2 shifters, which puts Vb near 77 mV at the high point at ss_cold, far enough above the low point's Vb for the tuning ratio with a 3.7-sigma offset at ff_hot"

[choice.steered_sink_scale]
value = 1.0
reason = "one reference width: the sg13_lv_nmos sinks saturate with room at the high point, and four widths leaked enough at ff_hot with the steering pair off to spread Vb at the low point 3.3 times between ss_cold and ff_hot"

[choice.buffer_ratio]
value = 1.0
reason = "the buffer device of each mirror input carries 1 uA at all codes"

[choice.cmfb_ratio]
value = 2.0
reason = "each CMFB pair runs at 2 uA"

[choice.quad_length]
value = 3.0
reason = "a long quad device keeps the square law and the output resistance at the quad drains; it grows longer where its area would otherwise fall short"

[choice.quad_width]
value = 1.88
reason = "each quad device is at least 1.88 um wide, and a wider one is drawn as parallel parts of 1.88 to 3.76 um, so that the quad pairs' share of sigma(Vb) and the current density stay as at 3.2 uS; a target that needs a narrower quad takes more input units instead"

[choice.follower_width]
value = 6.0
reason = "6/2 um shifters keep the W/L of the first 3/1 um ones and so their drop, with four times the area, which halves their share of sigma(Vb), the largest on this kit"

[choice.follower_length]
value = 2.0
reason = "twice the first 1 um, with the width, for the area that the Vb offset needs"

[choice.steering_width]
value = 2.0
reason = "the steering pair moves its whole tail over about 0.2 V of VCTRL"

[choice.bias_length]
value = 4.0
reason = "long bias devices keep the sinks saturated at 0.1 V and the mirror ratios exact"

[choice.nmos_reference_width]
value = 8.0
reason = "a wide reference keeps the NMOS sinks in weak inversion, so their saturation voltage stays near 0.1 V"

[choice.pmos_reference_width]
value = 16.0
reason = "16 um for each 1 uA keeps the PMOS copies in weak inversion, so the tail needs only about 0.1 V below VDD"

[choice.source_reference_width]
value = 4.0
reason = "the PMOS output sources take 4 um for each 1 uA at the bias length, so each still saturates at about 0.15 V with little gate area"

[choice.source_length]
value = 8.0
reason = "the PMOS output sources take the table's longest length, because with two NMOS cascodes their output conductance sets the DC gain"

[choice.trim_share]
value = 0.1
reason = "the CMFB trims a tenth of each source group, enough for the spread between the PMOS and NMOS copies, and its loop gain stays a tenth of the sources' own"

[choice.cascode_length]
value = 1.0
reason = "the cascodes need only a small drop, and 1 um keeps their gate capacitance low"

[choice.top_cascode_length]
value = 1.0
reason = "a second NMOS cascode above each group multiplies the units' output resistance by its own gm/gds, about 28 on sg13_lv_nmos, which one cascode alone leaves far below the DC gain row"

[choice.unit_drain_margin]
value = 0.03
reason = "the units and the input units sit 30 mV above their saturation voltage at the worse of ss_cold and ff_hot"

[choice.source_drain_voltage]
value = 0.2
reason = "drop across each PMOS output source below its cascode"

[choice.vctrl_high_offset]
value = 0.2
reason = "at VCM + 0.2 V the steering pair has moved nearly all of its tail"

[choice.tune_target]
value = 4.6
reason = "the sizer predicts the code-16 tuning ratio; 4.6 leaves 15 % over the row's 4 for the prediction's error"

[choice.strong_inversion]
value = 0.15
reason = "M3 and M4 keep 0.15 V over threshold at the far end of the linear range; 0.2 V does not fit the 1.2 V budget at ss_cold, and the lin bench stayed under 2 % on the schematic with 0.15 V"

[choice.compensation_side]
value = 5.0
reason = "a 5 by 5 um MIM capacitor on each mirror node, about 40 fF beside the units' gates"
