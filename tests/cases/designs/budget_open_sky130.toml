# design whose code-16 gm target cannot close the headroom budget
kit = "sky130"

# Target and load
[target.gm_c16]
value = 12.8e-6
reason = "four times the filter's gm"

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
value = 0.9
reason = "the quad gates sit one level-shifter drop below VCM; 0.9 V leaves the tail its drop at the far end of the linear range at ss_cold with the larger quad and shifters that the Vb offset needs, and the shifter sinks still saturate there (gm 2.6 % off at ss_cold in the lin bench of trial designs)"

[choice.ibias]
value = 1.0e-6
reason = "reference current of the bench and of the trim study"

[choice.input_units]
value = 6
reason = "six input units lower the mirror gain's share of the offset"

[choice.tail_per_quad_gm]
value = 3.3333333333333335
reason = "a quarter of the design's tail for each S, so that the tail stays at 8 uA, the quad needs four times the K at it and M3 and M4 fall out of strong inversion"

[choice.follower_ratio]
value = 1.0
reason = "1 uA keeps the level shifters near weak inversion, where Vb follows the log of the current ratio"

[choice.floor_ratio]
value = 0.3
reason = "a fixed 0.3 of the follower current in the M1 and M2 shifters sets Vb at the low Vctrl point by a current ratio, which keeps it five sigma above zero at ss_cold while the ratio holds at ff_hot; without it the steering pair's tail spread Vb at the low point 1.6 times between those corners"

[choice.steering_ratio]
value = 4.0
reason = "the VCTRL side adds up to 4 uA to the M1 and M2 shifters, which puts Vb near 70 mV at the high point at ss_cold, about 36 sigma of its offset, so that the tuning ratio holds with a 3.7-sigma offset in either sign"

[choice.steered_sink_scale]
value = 4.0
reason = "the steered sinks and their diode take the follower sinks' width for each uA of the 4 uA steered current; at one reference width they left saturation at the far end of the linear range at ss_cold and the high Vctrl point, and gm fell 7 % there"

[choice.replica_units]
value = 2
reason = "two replica units on each mirror node feed the PMOS diode twice the current of one, which halves the lag of the sources' bias behind the mirror nodes; with one, 2 of 40 mismatch samples at tt kept the output common mode oscillating after a power-up in the filter connection, and three settled them too but took 5 % of the gm bandwidth at ss_hot"

[choice.clamp_share]
value = 0.8
reason = "a bypass pair takes the tail current into both mirror inputs once the tail device would keep less than 0.8 of it"

[choice.cmfb_sense_share]
value = 0.65
reason = "the output side of each CMFB pair takes 0.65 of its tail at rest, so that outputs apart at the rails read as a low common mode"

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
value = 9.0
reason = "9/3 um shifters keep the W/L of the first 3/1 um ones and so their drop, with nine times the area, which brings their share of sigma(Vb) from 2.1 mV to 0.7 mV"

[choice.follower_length]
value = 3.0
reason = "three times the first 1 um, with the width, for the area that the Vb offset needs"

[choice.steering_width]
value = 2.0
reason = "the steering pair moves its whole tail over about 0.2 V of VCTRL"

[choice.bias_length]
value = 4.0
reason = "long bias devices keep the sinks saturated at 0.1 V and the mirror ratios exact"

[choice.nmos_reference_width]
value = 16.0
reason = "16 um for each 1 uA keeps the NMOS sinks deep in weak inversion, so the level-shifter sinks stay saturated with the quad gates 150 mV down at ss_cold"

[choice.pmos_reference_width]
value = 32.0
reason = "32 um for each 1 uA keeps the PMOS copies deep in weak inversion, so the 8 uA tail needs only about 0.11 V below VDD"

[choice.source_reference_width]
value = 4.0
reason = "the PMOS output sources take 4 um for each 1 uA at the bias length, so each still saturates at about 0.15 V with little gate area"

[choice.source_length]
value = 4.0
reason = "the PMOS output sources take the bias length, because their output conductance counts as much as the units' in the DC gain; the trim devices still load the CMFB node with under 0.3 pF"

[choice.trim_share]
value = 0.15
reason = "the CMFB trims 0.15 of each source group. In the filter connection a tenth let a code step or a power-up leave the output common mode in a rail-to-rail oscillation at the cold corners, because the replica-biased main sources lag the mirror nodes when the inputs starve the quad's tail; 0.2 cut the CMFB phase margin to 41 deg at ss_cold"

[choice.trim_least_units]
value = 0.6
reason = "each group's trim carries at least 0.6 of a unit's current, so 0.6 in the one-unit group and 0.3 in the two-unit group; with 0.15 the CMFB held 0.15 of a unit in hand at code 1, and after the filter connection's power-up 5 of 40 mismatch samples were still apart or drifting at the end of the window, two of them latched for good; with 0.6 none drifts, and the 4 that rest more than 240 mV from VCM have offsets of 300 mV or more (trials at commit 58f1cc7); 0.3 left one drifting and 5 apart"

[choice.trim_part_units]
value = 0.3
reason = "a trim above trim_share is drawn as parts that each carry 0.3 of a unit's current; one device at 0.6 raised the offset's sigma at code 1 from 206 to 266 mV, and parts of 0.15 put so much gate area on the CMFB node that its phase margin fell to 34 deg at ss_cold; with parts of 0.3 the margin is 50.3 deg and the least DC gain, at code 1 and ss_cold, 42.9 dB against 49.7 dB, since the shorter trims conduct more below their cascodes (trials at commit 58f1cc7)"

[choice.cascode_length]
value = 2.0
reason = "2 um cascodes raise the output resistance by about 2.5 dB over 1 um at little headroom cost"

[choice.top_cascode_length]
value = 1.0
reason = "a second NMOS cascode above each group multiplies the units' output resistance by its own gm/gds, so the DC gain holds 40 dB at the low Vctrl point, where the fixed tail leaves gm/I five times smaller than at the high point"

[choice.unit_drain_margin]
value = 0.05
reason = "the units and the input units sit 50 mV above their saturation voltage at the worse of ss_cold and ff_hot, which leaves the two stacked cascodes their drops below VCM less the swing"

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
reason = "M3 and M4 keep 0.2 V over threshold at the far end of the linear range; in lin-bench runs of trial quads at ss_cold on the schematic, 0.13 V there deviated 6 % from gm at rest and 0.24 V about 1 %"

[choice.compensation_side]
value = 5.0
reason = "a 5 by 5 um MIM capacitor on each mirror node, about 50 fF beside the units' gates"
