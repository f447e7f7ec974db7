* OTA gm over the codes at three Vctrl points (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/benches/common/gm_body.sp
.end
