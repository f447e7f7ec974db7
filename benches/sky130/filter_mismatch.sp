* OTA in its filter connection: output common mode after a power-up at a code and Vctrl point (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/build/sky130/ota_with_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The OTA as a biquad's damping element, each output driving the opposite input through 1 kOhm,
* with 1 pF from each output to ground, at code 16 and the nominal Vctrl point unless a row sets code
* or low = 1, the low Vctrl point. VDD, VCM and VCTRL rise together from 0 over 100 us, as references
* made from the supply do, and the code bits follow VDD.
* The OTA's mirror units are an instance of the drawn cell mirror_array, whose extraction signoff
* simulates (signoff sim --schematic: its schematic).
.param code = 16 low = 0
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)} bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)} bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
Vdd vdd 0 pwl(0 0 100u {vdd})
Vcm vcm 0 pwl(0 0 100u {vcm})
Vctrl vctrl 0 pwl(0 0 100u {low * vctrl_low + (1 - low) * vctrl_nom})
Vc0 c0 0 pwl(0 0 100u {vdd * bit0})
Vc1 c1 0 pwl(0 0 100u {vdd * bit1})
Vc2 c2 0 pwl(0 0 100u {vdd * bit2})
Vc3 c3 0 pwl(0 0 100u {vdd * bit3})
Vc4 c4 0 pwl(0 0 100u {vdd * bit4})
Iref vdd nref {ibias}
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array
Rp outp inn 1k
Rn outn inp 1k
Cp outp 0 1p
Cn outn 0 1p

* bring VCM and the point into the control block
.csparam vcm_level = {vcm}
.csparam code_point = {code}
.csparam low_point = {low}

.control
set num_threads=1
* A code is a whole number from 1 to 31, and low is 1 at the low Vctrl point and 0 at the nominal one
if code_point lt 1 or code_point gt 31 or code_point ne floor(code_point) or (low_point ne 0 and low_point ne 1)
  echo "Error: the point needs a whole code from 1 to 31 and low = 0 or 1"
  quit 1
end
tran 100n 130u

* Take the swing of the output common mode over the last 20 us, and its largest distance from VCM.
* A die whose outputs came to rest holds the swing within a few mV, and the oscillation of a starved
* quad tail swings from rail to rail; a die that rests with its outputs apart moves the distance.
let cm = 0.5 * (v(outp) + v(outn))
let error = abs(cm - vcm_level)
meas tran cm_low min cm from=110u to=130u
meas tran cm_high max cm from=110u to=130u
meas tran worst max error from=110u to=130u
let cm_swing_mv = 1000 * (cm_high - cm_low)
let cm_error_mv = 1000 * worst

* Take the largest distance of either output from VCM over the same window. A die at its operating
* point rests with each output half its offset from VCM, and a latched die holds one output near 0.3 V.
let outp_distance = abs(v(outp) - vcm_level)
let outn_distance = abs(v(outn) - vcm_level)
meas tran outp_worst max outp_distance from=110u to=130u
meas tran outn_worst max outn_distance from=110u to=130u
let out_distance_mv = 1000 * max(outp_worst, outn_worst)
print cm_swing_mv cm_error_mv out_distance_mv
.endc
.end
