* continued, extracted by Magic
.subckt continued d g s avss
X0 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 d g s avss sky130_fd_pr__nfet_g5v0d10v5
+ w=5 l=1 as=4 ps=10
+ ad=3 pd=8
.ends continued
