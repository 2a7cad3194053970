* garbled_capacitor, extracted by Magic
.subckt garbled_capacitor d g s avss
X0 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
Cw0 d s 1.2e-15fF
.ends garbled_capacitor
