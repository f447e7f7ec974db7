* mirror_array, extracted by Magic (written for the wiring tests)
.subckt mirror_array VDD VSS a1 a2 d1 d2
X0 VSS a1 mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.41
Cw0 VSS a1 6.0e-14
Cw1 a1 a2 1.0e-15
Cw2 a2 cg1_0 2.5e-15
Cw3 VSS a2 5.0e-14
Cw4 d1 VSS 3.0e-14
