* Stand-in for the sign-off netlist of the filter's benches: drawn leaves only, the top level from its schematic
.subckt integrator_1 in outp fb agnd hold trim4 trim3 trim2 trim1 trim0 ibias avdd avss
X0 agnd in sky130_fd_pr__cap_mim_m3_1 l=18.3 w=18.3 m=4 mf=4
Cw0 in avss 1.0e-13
.ends integrator_1
.subckt moccii_feedback y x zp1 zp2 zn ibias avdd avss
X0 x y avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=1
.ends moccii_feedback
