* mirror_array, extracted by Magic (written for the wiring tests)
X0 VSS a1 mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.41
Cw0 VSS a1 6.0e-14
Cw4 d1 VSS 3.0e-14
.ends mirror_array
