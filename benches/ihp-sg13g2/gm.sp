* OTA gm over the codes at three Vctrl points (ihp-sg13g2)
.include $ROOT/build/ihp-sg13g2/bench.params
.include $ROOT/benches/common/gm_body.sp
.end
