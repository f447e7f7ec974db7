* OTA input-referred offset at a code and Vctrl point (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/build/sky130/ota_with_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The devices stand in the order of the filter-connection deck under mismatch, so that a sample
* of either deck draws the same mismatch
* code 16 and the nominal Vctrl point unless a row sets code or low = 1, the low Vctrl point
.param code = 16 low = 0
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)} bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)} bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {low * vctrl_low + (1 - low) * vctrl_nom}
Vc0 c0 0 {vdd * bit0}
Vc1 c1 0 {vdd * bit1}
Vc2 c2 0 {vdd * bit2}
Vc3 c3 0 {vdd * bit3}
Vc4 c4 0 {vdd * bit4}
Iref vdd nref {ibias}
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array

* inputs half of vid either side of VCM, outputs held at VCM
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Vop outp vcm 0
Von outn vcm 0

* bring the point into the control block
.csparam code_point = {code}
.csparam low_point = {low}

.control
set num_threads=1

* A code is a whole number from 1 to 31, and low is 1 at the low Vctrl point and 0 at the nominal one
if code_point lt 1 or code_point gt 31 or code_point ne floor(code_point) or (low_point ne 0 and low_point ne 1)
  echo "Error: the point needs a whole code from 1 to 31 and low = 0 or 1"
  quit 1
end
* Read the output current, half the difference of the currents out of OUTP and OUTN, at zero input and
* at 10 mV. The offset is the input that brings the output current to zero.
dc vid 0 0.01 0.01
let current = 0.5 * (i(vop) - i(von))
let transconductance = (current[1] - current[0]) / 0.01
if transconductance le 0
  echo "Error: the output current does not rise with the input"
  quit 1
end
let offset_mv = -1000 * current[0] / transconductance
print offset_mv
.endc
.end
