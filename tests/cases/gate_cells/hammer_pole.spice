* toy top cell: two instances of one leaf, code on the gate of the first and on the drain of the second
.subckt hammer_pole avdd avss code sense
xone code avss avdd stage
xtwo sense code avdd stage
xm1 avdd code avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 m=2
.ends hammer_pole
