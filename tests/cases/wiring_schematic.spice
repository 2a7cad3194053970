* Toy top level for layout/wiring.py: two leaf instances and two kit devices
.subckt hammer_pole avdd avss iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0
xa sum node1 agnd avss leaf_a
xb node1 node2 agnd avss leaf_b
xr1 node2 node3 avss sky130_fd_pr__res_high_po w=0.35 l=100
xc1 hold agnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends hammer_pole
