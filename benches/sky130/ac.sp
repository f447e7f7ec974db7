* OTA gain, gm bandwidth, CMFB phase margin and supply current over the codes (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/benches/common/ac_body.sp
.end
