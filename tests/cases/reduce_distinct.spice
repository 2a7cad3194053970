* distinct, extracted by Magic
.subckt distinct d s g h avss avdd well
X0 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 d h s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X2 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=1
X3 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=2
X4 d g s well sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X5 d g s avss sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X6 d g avdd avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
Cw0 d s 1e-15
.ends distinct
