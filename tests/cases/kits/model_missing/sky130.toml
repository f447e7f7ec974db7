# kit file whose model library does not exist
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
library = "$PDK_ROOT/sky130A/libs.tech/combined/no_such_library.spice"
corners = { tt = "tt", ss = "ss", ff = "ff" }
