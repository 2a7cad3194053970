* Stand-in for the flat extracted macro: hammer_pole defined with its devices and wiring inline
.subckt hammer_pole avdd avss iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0
X0 sum iin avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
X1 iout sum avdd avdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
X2 agnd xint1_bank sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3 m=4 mf=4
X3 xint1_bank agnd avss sky130_fd_pr__res_high_po w=1 l=18.07
Cw0 sum avss 3.1e-13
Cw1 iout iout_bp 2.0e-15
Cw2 xint1_bank trim4 1.5e-15
.ends hammer_pole
