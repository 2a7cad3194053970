* leaf_b: port totals in 26 fF, out 7 fF, agnd 6 fF, avss 27 fF
.subckt leaf_b in out agnd avss
X0 out in avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
Cw0 in avss 2e-14
Cw1 out avss 7e-15
Cw2 agnd in 6e-15
.ends leaf_b
