* no_width, extracted by Magic
.subckt no_width d g s avss
X0 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 l=1
.ends no_width
