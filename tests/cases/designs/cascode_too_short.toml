# design whose cascode length is just under the minimum poly width
kit = "sky130"

# Hand values of the unit output stage, each with its reason, until the sizer sets them
[unit_stage.mirror_w]
value = 4.0
reason = "8 um2 of gate area for roughly 2 % unit current spread before the mismatch tables exist"

[unit_stage.mirror_l]
value = 2.0
reason = "long channel for output resistance and matching at a unit current near 1 uA"

[unit_stage.mirror_fingers]
value = 2
reason = "two fingers share the drain column, which the cascode above reaches in one straight line"

[unit_stage.cascode_w]
value = 4.0
reason = "same width as the mirror device, so both fit one column pitch"

[unit_stage.cascode_l]
value = 0.145
reason = "short enough to keep the cascode's drop small in the 1.8 V headroom budget"

[unit_stage.cascode_fingers]
value = 2
reason = "matches the mirror device's finger count, so the shared node lines up"
