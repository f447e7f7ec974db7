* OTA gm against Vid at codes 1, 16 and 31 (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/benches/common/lin_body.sp
.end
