* OTA input-referred noise at 500 kHz, code 16, nominal Vctrl (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/benches/common/noise_body.sp
.end
