.subckt bias avdd avss ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 iba

* CORE
* The core runs in weak inversion, so the resistor carries n*UT*ln(8) and the current
* follows res_high_po and temperature like the conveyors' X resistance. xm2 sits in an
* isolated p-well with its body on its source, as the conveyors' loop nMOS do.
xm1 vbn vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2 m=8 mult=8 ad=1.9375 as=1.9375 pd=12.81 ps=12.81
xm2 vbp vbn nr nr sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2 m=64 mult=64 ad=1.9375 as=1.9375 pd=12.81 ps=12.81

* The resistor is four straight segments in series, as drawn. Each segment's heads add about
* 200 ohm, so segments of 35.325 um give the 23.74 kohm of one 145 um device at typical.
xr1 nr r1 avss sky130_fd_pr__res_high_po w=2 l=35.325
xr2 r1 r2 avss sky130_fd_pr__res_high_po w=2 l=35.325
xr3 r2 r3 avss sky130_fd_pr__res_high_po w=2 l=35.325
xr4 r3 avss avss sky130_fd_pr__res_high_po w=2 l=35.325

xm3 vbn vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=1.55 as=1.55 pd=10.31 ps=10.31
xm4 vbp vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=1.55 as=1.55 pd=10.31 ps=10.31

* Hold vbp on avdd and vbn on avss while the supply ramps. Without them the gate
* overlap of xm2 lifts vbn by about 0.3 V on a 10 us ramp and the core starts by itself.
xcp vbp avdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcn vbn avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* START-UP
* sense stays low while the core is dead, so xmu holds kick high and xms pulls vbp down.
* Once the core runs, xmp lifts sense to avdd and xmg pulls kick to avss. Every device
* then sits at zero drain current or zero gate drive, and only leakage flows.
xms vbp kick avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
xmu kick sense avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1 mult=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
xmg kick vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=2 mult=2 ad=0.31 as=0.31 pd=2.31 ps=2.31
xmp sense vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=0.31 as=0.31 pd=2.31 ps=2.31
xml sense avss avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=10 mult=10 ad=0.31 as=0.31 pd=2.31 ps=2.31 ; off, leaks sense low
xcs sense avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CASCODE BIAS
* The long diode sets vcn 0.39 V above the output devices' gates at typical, which leaves
* them 0.32 V of drain voltage behind the 20/1 cascodes.
xm6 vcn vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xm6d vcn vcn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=1 mult=1 ad=0.31 as=0.31 pd=2.31 ps=2.31

* MIRROR REFERENCE
* A cascoded copy of the output branch, so the outputs see the same drain voltage.
xm5 vbo vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=4 mult=4 ad=1.55 as=1.55 pd=10.31 ps=10.31
xm5c vbo vcn nref avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xm5r nref vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31

* OUTPUTS
* Nine conveyors and agnd. 20/2 mirrors and 20/1 cascodes, the same as the reference branch, give 5 uA each and
* hold it within 0.03 % for pin voltages from 1.0 V to avdd - 0.9 V.
xc0 ib0 vcn n0 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo0 n0 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc1 ib1 vcn n1 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo1 n1 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc2 ib2 vcn n2 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo2 n2 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc3 ib3 vcn n3 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo3 n3 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc4 ib4 vcn n4 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo4 n4 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc5 ib5 vcn n5 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo5 n5 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc6 ib6 vcn n6 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo6 n6 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc7 ib7 vcn n7 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo7 n7 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xc8 ib8 vcn n8 avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xo8 n8 vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xca iba vcn na avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xoa na vbo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
.ends bias
