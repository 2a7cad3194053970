* Toy flat macro for layout/wiring.py. Top-level wiring added (fF): sum 267, node1 95, node2 230,
* node3 100, agnd 500, with 12 from sum to trim2 and 80 from node2 to ib_int1.
.subckt hammer_pole avdd avss iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0
X0 node1 sum avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
X1 node2 node1 avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
X2 node2 node3 avss sky130_fd_pr__res_high_po w=0.35 l=100
X3 hold agnd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 sum avss 2.6e-13
Cw1 sum xa_inner 4e-15
Cw2 node1 sum 8e-15
Cw3 trim2 sum 1.2e-14
Cw4 avss node1 1.12e-13
Cw5 node1 agnd 6e-15
Cw6 xa_inner agnd 1e-15
Cw7 node2 avss 1.5e-13
Cw8 node2 avss 7e-15
Cw9 ib_int1 node2 8e-14
Cw10 agnd avss 5e-13
Cw11 node3 avss 1e-13
Cw12 hold avss 3e-14
Cw13 quiet avss 4e-14
Cw14 iin avss 1e-13
Cw15 iout avss 2.1e-13
Cw16 iout_bp avss 1.9e-13
Cw17 iout_br avss 2.2e-13
Cw18 iout_hp avss 1.8e-13
.ends hammer_pole
