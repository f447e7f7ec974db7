* OTA in its filter connection: output common mode after code steps, a power-up and a low start (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/build/sky130/ota_with_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Each section is the OTA as a biquad's damping element: each output drives the opposite input
* through 1 kOhm, with 1 pF from each output to ground. Its code bits come from buffer cells. The OTA
* is ota_with_array, whose mirror units are an instance of the drawn cell mirror_array, so that
* signoff simulates the array's extraction and signoff sim --schematic its schematic.
.param cload = 1p
.subckt filter_section supply code0 code1 outp outn vcm vctrl
Iref supply nref {ibias}
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xbuf0 code0 0 0 supply supply b0 sky130_fd_sc_hd__buf_2
Xbuf1 code1 0 0 supply supply b1 sky130_fd_sc_hd__buf_2
Xbuf2 code1 0 0 supply supply b2 sky130_fd_sc_hd__buf_2
Xbuf3 code1 0 0 supply supply b3 sky130_fd_sc_hd__buf_2
Xbuf4 code1 0 0 supply supply b4 sky130_fd_sc_hd__buf_2
Xdut supply 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array
Rp outp inn 1k
Rn outn inp 1k
Cp outp 0 {cload}
Cn outn 0 {cload}
.ends filter_section

* shared references and code levels
.csparam vcm_level = {vcm}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {vctrl_nom}
Vctrl_low vctrl_low 0 {vctrl_low}
Vctrl_high vctrl_high 0 {vctrl_high}
Vhigh high 0 {vdd}
Vstep step 0 pwl(0 0 10u 0 10.001u {vdd})

* Sections s, l and h step the code from 1 to 31 at 10 us at the nominal, low and high Vctrl
* points, r powers up at code 31 with a 100 ns supply ramp, and v starts at code 31 with both
* outputs held at VSS in the operating point
Vdd_s vdd_s 0 {vdd}
Vdd_l vdd_l 0 {vdd}
Vdd_h vdd_h 0 {vdd}
Vdd_r vdd_r 0 pwl(0 0 100n {vdd})
Vdd_v vdd_v 0 {vdd}
Xs vdd_s high step outp_s outn_s vcm vctrl filter_section
Xl vdd_l high step outp_l outn_l vcm vctrl_low filter_section
Xh vdd_h high step outp_h outn_h vcm vctrl_high filter_section
Xr vdd_r vdd_r vdd_r outp_r outn_r vcm vctrl filter_section
Xv vdd_v high high outp_v outn_v vcm vctrl filter_section
.ic v(outp_v)=0 v(outn_v)=0

.control
set num_threads=1
tran 100n 100u

* Judge the output common mode over the last 20 us. A settled section stays within a few tens of
* mV of VCM, while the rail-to-rail oscillation moves it by 0.8 V or more.
let error_s = abs(0.5 * (v(outp_s) + v(outn_s)) - vcm_level)
let error_l = abs(0.5 * (v(outp_l) + v(outn_l)) - vcm_level)
let error_h = abs(0.5 * (v(outp_h) + v(outn_h)) - vcm_level)
let error_r = abs(0.5 * (v(outp_r) + v(outn_r)) - vcm_level)
let error_v = abs(0.5 * (v(outp_v) + v(outn_v)) - vcm_level)
meas tran worst_s max error_s from=80u to=100u
meas tran worst_l max error_l from=80u to=100u
meas tran worst_h max error_h from=80u to=100u
meas tran worst_r max error_r from=80u to=100u
meas tran worst_v max error_v from=80u to=100u
let step_cm_error_mv = 1000 * worst_s
let step_low_cm_error_mv = 1000 * worst_l
let step_high_cm_error_mv = 1000 * worst_h
let power_up_cm_error_mv = 1000 * worst_r
let low_start_cm_error_mv = 1000 * worst_v
print step_cm_error_mv step_low_cm_error_mv step_high_cm_error_mv power_up_cm_error_mv low_start_cm_error_mv
.endc
.end
