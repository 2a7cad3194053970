* mim, extracted by Magic
.subckt mim top bottom c d agnd
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X1 c d sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X3 d c sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3
X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=17 w=17
Cw0 top agnd 2e-15
.ends mim
