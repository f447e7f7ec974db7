* OTA in its filter connection: output common mode after a code step, a power-up or a low start (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/build/sky130/ota_with_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The OTA as a biquad's damping element: each output drives the opposite input through 1 kOhm, with
* 1 pF from each output to ground. Its code bits come from buffer cells: B0 from c0, and B1 to B4 from
* c1. The OTA is ota_with_array, whose mirror units are an instance of the drawn cell mirror_array, so
* that signoff simulates the array's extraction and signoff sim --schematic its schematic.
* One start a run, each in a circuit of its own, as a row sets it:
*   default   the code steps from 1 to 31 at 10 us;
*   ramp = 1  the supply ramps up in 100 ns at code 31, and the code bits follow it;
*   vss = 1   a start at code 31 with both outputs held at VSS in the operating point;
* at the nominal Vctrl point, or at the low one with low = 1 or the high one with high = 1.
.param low = 0 high = 0 ramp = 0 vss = 0
Vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 100n {vdd})
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {low * vctrl_low + high * vctrl_high + (1 - low - high) * vctrl_nom}
Vc0 c0 0 pwl(0 {vdd * (1 - ramp)} 100n {vdd})
Vc1 c1 0 pwl(0 {vdd * vss} 100n {vdd * (ramp + vss)} 10u {vdd * (ramp + vss)} 10.001u {vdd})
Iref vdd nref {ibias}
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 c1 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 c1 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 c1 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array
Rp outp inn 1k
Rn outn inp 1k
Cp outp 0 1p
Cn outn 0 1p
* With vss = 1 a switch from each output to VSS holds it there in the operating point and lets it go
* at 0.5 ns; otherwise the switches stay open. The kit's models do not load in a deck that has a
* .if, so that no .ic can be left to a row.
Vhold hold 0 pwl(0 {vss} 1n 0)
Sholdp outp 0 hold 0 hold_switch
Sholdn outn 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* bring VCM and the start into the control block
.csparam vcm_level = {vcm}
.csparam low_point = {low}
.csparam high_point = {high}
.csparam ramp_start = {ramp}
.csparam vss_start = {vss}

.control
set num_threads=1
* Each setting is 0 or 1, with one Vctrl point and one start at most
if (low_point ne 0 and low_point ne 1) or (high_point ne 0 and high_point ne 1) or low_point + high_point gt 1
  echo "Error: low, high, ramp and vss take 0 or 1, with one of low and high and one of ramp and vss at most"
  quit 1
end
if (ramp_start ne 0 and ramp_start ne 1) or (vss_start ne 0 and vss_start ne 1) or ramp_start + vss_start gt 1
  echo "Error: low, high, ramp and vss take 0 or 1, with one of low and high and one of ramp and vss at most"
  quit 1
end
tran 100n 100u

* Judge the output common mode over the last 20 us. A settled OTA stays within a few tens of mV of
* VCM, while the rail-to-rail oscillation moves it by 0.8 V or more.
let error = abs(0.5 * (v(outp) + v(outn)) - vcm_level)
meas tran worst max error from=80u to=100u
let cm_error_mv = 1000 * worst
print cm_error_mv
.endc
.end
