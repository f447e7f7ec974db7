# kit file whose sources leave out the model library
name = "sky130"
pdk = "$PDK_ROOT/sky130A"
supply = 1.8
grid = 0.005
size_unit = ""

[sources]
supply = "test case"
devices = "test case"
spice = "test case"

[spice]
init = []

[[models]]
library = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
corners = { tt = "tt", ss = "ss", ff = "ff" }

[devices]
nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
mim = "sky130_fd_pr__cap_mim_m3_1"
parallel = "m={parts} mult={parts}"
