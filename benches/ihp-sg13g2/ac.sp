* OTA gain, gm bandwidth, CMFB phase margin and supply current over the codes (ihp-sg13g2)
.include $ROOT/build/ihp-sg13g2/bench.params
.include $ROOT/benches/common/ac_body.sp
.end
