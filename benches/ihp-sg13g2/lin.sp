* OTA gm against Vid at codes 1, 16 and 31 (ihp-sg13g2)
.include $ROOT/build/ihp-sg13g2/bench.params
.include $ROOT/benches/common/lin_body.sp
.end
