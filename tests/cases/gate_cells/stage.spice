* toy leaf: gate pin g drives one finger pair, d only reaches a drain
.subckt stage g d avdd
xn d g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=4
xr d avdd avdd sky130_fd_pr__res_high_po w=1 l=10
.ends stage
