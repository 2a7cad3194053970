* fingers, extracted by Magic
.subckt fingers in out a b g2 avdd avss
X0 out in avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=0.5 ps=2 w=5 l=1
X1 a g2 b avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=4 w=5 l=1
X2 avss avss avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=1.085 pd=7.62 as=57.97 ps=401.9 w=3.5 l=17
X3 out in avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1.5 ps=6 w=5 l=1
X4 b g2 a avss sky130_fd_pr__nfet_g5v0d10v5 ad=10 pd=50 as=30 ps=70 w=5 l=1
X5 net_1 net_2 avss sky130_fd_pr__res_high_po w=1 l=18.07
X6 avdd avdd avdd avss sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=7.5 l=1
Cw0 out in 1.5e-15
Cw1 out avss 2.25e-14
Cw2 a b 3e-16
Cw3 in avss 7e-15
.ends fingers
