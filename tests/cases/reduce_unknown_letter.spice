* unknown_letter, extracted by Magic
.subckt unknown_letter d g s avss
X0 d g s avss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
D0 s avss sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends unknown_letter
