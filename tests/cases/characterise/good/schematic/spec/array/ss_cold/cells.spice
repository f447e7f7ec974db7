* The cells of bench array
* mirror_array
.subckt mirror_array VDD VSS a1 a2 d1 d2 OUTP OUTN vcasc vcasc_top B0 B1 B2 B3 B4
XM5a1_0 d1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2.41
.ends mirror_array
