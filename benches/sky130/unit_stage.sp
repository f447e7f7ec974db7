* unit output stage: mirror error, output resistance and output compliance
* A cascoded diode made of one unit stage sets GATE from the unit current, and a
* second unit stage drives OUT. The unit current and cascode bias are hand values
* until the sizer writes them into bench.params.

.param iunit=1u vcasc=0.9 vmid=0.9

Vdd vdd 0 {vdd}
Iref vdd ref {iunit}
Vcasc casc 0 {vcasc}
Vout out 0 {vmid} ac 1
Xref ref casc ref 0 unit_stage
Xdut ref casc out 0 unit_stage

.control
* mirror error at the mid output voltage, and the lowest output voltage that
* keeps the current within 1 % of it
dc Vout 0 1.8 0.005
let iout = -i(Vout)
let iunit = @Iref[dc]
meas dc imid find iout at=0.9
let target = 0.99 * imid
meas dc vout_min_v when iout=target rise=1
let ratio_err_pct = 100 * (imid / iunit - 1)
print ratio_err_pct

* output resistance from a low-frequency small-signal point, not a DC difference
ac lin 1 10 10
let rout_mohm = 1e-6 / mag(i(Vout))
print rout_mohm
.endc
.end
