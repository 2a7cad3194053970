* leaf_a: port totals in 17 fF, out 5 fF, agnd 1 fF, avss 12 fF
.subckt leaf_a in out agnd avss
X0 out in avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
Cw0 in avss 1e-14
Cw1 in inner 4e-15
Cw2 avss out 2e-15
Cw3 inner agnd 1e-15
Cw4 out in 3e-15
.ends leaf_a
