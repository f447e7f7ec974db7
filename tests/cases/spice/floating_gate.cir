* Cascode with a floating gate, on SKY130: singular matrix, failed gmin and source
* stepping, then a transient operating point that ngspice accepts with exit status 0
Vd d 0 0.9
Vg g 0 0.9
X1 d casc mid 0 sky130_fd_pr__nfet_01v8 w=1 l=1
X2 mid g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
