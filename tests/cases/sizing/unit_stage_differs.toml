# A unit stage that is not the sized unit
path = "unit_stage.mirror_w"
value = 3.0
says = "unit_stage.mirror_w = 3 um differs from devices.unit_mirror.w"
