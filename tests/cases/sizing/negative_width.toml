# A device of negative width, drawn as its one part
path = "devices.quad"
value = { type = "pmos", w = -2.239, l = 4.5, fingers = 1, parts = 1, part_w = -2.239 }
says = "devices.quad.w must be above 0, not -2.239"
