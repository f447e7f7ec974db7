* OTA input-referred noise at 500 kHz, code 16, nominal Vctrl (ihp-sg13g2)
.include $ROOT/build/ihp-sg13g2/bench.params
.include $ROOT/benches/common/noise_body.sp
.end
