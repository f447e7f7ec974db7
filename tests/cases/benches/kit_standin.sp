* Behavioural stand-ins for the kit devices of the filter-connection decks

* Test fixture only, for the stand-in tests of the filter-connection decks that load no kit model:
* the buffer cell copies its input to its output, and the NMOS reference device is a resistor from
* drain to source.
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Bx X VGND V = V(A, VGND)
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Rds d s 100k
.ends sky130_fd_pr__nfet_01v8
