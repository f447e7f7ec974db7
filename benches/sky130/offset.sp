* OTA input-referred offset at code 16 and the nominal Vctrl point (sky130)
.include $ROOT/build/sky130/bench.params
.include $ROOT/build/sky130/ota_with_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The devices stand in the order of the filter-connection deck under mismatch, so that a sample
* of either deck draws the same mismatch
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vctrl vctrl 0 {vctrl_nom}
Iref vdd nref {ibias}
Xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xsink ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4
Xbuf0 0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 0 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 0 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 0 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 vdd 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array

* inputs half of vid either side of VCM, outputs held at VCM
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Vop outp vcm 0
Von outn vcm 0

.control
set num_threads=1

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
