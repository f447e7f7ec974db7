* OTA in its filter connection: output common mode after a code step, a power-up and a low start (sky130)
.include $ROOT/build/sky130/bench.params
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Each section is the OTA as a biquad's damping element: each output drives the opposite input
* through 1 kOhm, with 1 pF from each output to ground. Its code bits come from buffer cells.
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
Xdut supply 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota
Rp outp inn 1k
Rn outn inp 1k
Cp outp 0 {cload}
Cn outn 0 {cload}
.ends filter_section

* shared references and code levels
.csparam vcm_level = {vcm}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {vctrl_nom}
Vhigh high 0 {vdd}
Vstep step 0 pwl(0 0 10u 0 10.001u {vdd})

* Section s steps the code from 1 to 31 at 10 us, r powers up at code 31 with a 100 ns supply
* ramp, and v starts at code 31 with both outputs held at VSS in the operating point
Vdd_s vdd_s 0 {vdd}
Vdd_r vdd_r 0 pwl(0 0 100n {vdd})
Vdd_v vdd_v 0 {vdd}
Xs vdd_s high step outp_s outn_s vcm vctrl filter_section
Xr vdd_r vdd_r vdd_r outp_r outn_r vcm vctrl filter_section
Xv vdd_v high high outp_v outn_v vcm vctrl filter_section
.ic v(outp_v)=0 v(outn_v)=0

.control
set num_threads=1
tran 100n 100u

* Judge the output common mode over the last 20 us. A settled section stays within the CMFB's
* static error of VCM, while the oscillation of a starved quad tail swings from rail to rail.
let error_s = abs(0.5 * (v(outp_s) + v(outn_s)) - vcm_level)
let error_r = abs(0.5 * (v(outp_r) + v(outn_r)) - vcm_level)
let error_v = abs(0.5 * (v(outp_v) + v(outn_v)) - vcm_level)
meas tran worst_s max error_s from=80u to=100u
meas tran worst_r max error_r from=80u to=100u
meas tran worst_v max error_v from=80u to=100u
let step_cm_error_mv = 1000 * worst_s
let power_up_cm_error_mv = 1000 * worst_r
let low_start_cm_error_mv = 1000 * worst_v
print step_cm_error_mv power_up_cm_error_mv low_start_cm_error_mv
.endc
.end
