# kit file whose table widths do not rise
name = "sky130"
pdk = "$PDK_ROOT/sky130A"
supply = 1.8
grid = 0.005
size_unit = ""

[sources]
supply = "test case"
models = "test case"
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

[tables]
length = [0.15, 1.0, 8.0]
width = [0.42, 2.0, 1.0, 8.0]
vsb = [0.0, 0.6]
vds = [0.1, 0.9, 1.8]
vgs_step = 0.025
probes = { nmos = "@m.{instance}.msky130_fd_pr__nfet_01v8", pmos = "@m.{instance}.msky130_fd_pr__pfet_01v8" }
opvars = { id = "id", gm = "gm", gds = "gds", gmb = "gmbs", cgg = "cgg", cgs = "cgs", cgd = "cgd", vth = "vth" }
overlaps = { cgs = "cgso", cgd = "cgdo" }
points = { tt = { process = "tt", temp = 27 } }
