# design whose mirror finger count is not a whole number
kit = "sky130"

# Hand values of the unit output stage, each with its reason, until the sizer sets them
[unit_stage.mirror_w]
value = 4.0
reason = "16 um2 of gate area gave 2.9 % sigma between two units at 0.25 uA (300 samples, tt), under the 3.4 % that 3.7 sigma on the 15 to 16 step allows"

[unit_stage.mirror_l]
value = 4.0
reason = "at 4 um instead of 2 um the pair sigma at 0.25 uA fell from 4.4 % to 2.9 %, and the output resistance rose"

[unit_stage.mirror_fingers]
value = 2.5
reason = "two fingers share the drain column, which the cascode above reaches in one straight line"

[unit_stage.cascode_w]
value = 4.0
reason = "same width as the mirror device, so both fit one column pitch"

[unit_stage.cascode_l]
value = 0.5
reason = "short enough to keep the cascode's drop small in the 1.8 V headroom budget"

[unit_stage.cascode_fingers]
value = 2
reason = "matches the mirror device's finger count, so the shared node lines up"
