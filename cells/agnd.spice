.subckt agnd avdd avss ibias agnd

* DIVIDER
* Twenty equal segments, node dK at K/20 of avdd. The buffer senses the tap named
* divided, here the eleventh, so agnd sits at 0.55*avdd, the centre of the conveyor's
* windows at slow_cold (0.5125 to 0.575 of avdd pass). Another ratio is set by renaming
* another tap.
xd20 avdd d19 avss sky130_fd_pr__res_high_po w=2 l=80
xd19 d19 d18 avss sky130_fd_pr__res_high_po w=2 l=80
xd18 d18 d17 avss sky130_fd_pr__res_high_po w=2 l=80
xd17 d17 d16 avss sky130_fd_pr__res_high_po w=2 l=80
xd16 d16 d15 avss sky130_fd_pr__res_high_po w=2 l=80
xd15 d15 d14 avss sky130_fd_pr__res_high_po w=2 l=80
xd14 d14 d13 avss sky130_fd_pr__res_high_po w=2 l=80
xd13 d13 d12 avss sky130_fd_pr__res_high_po w=2 l=80
xd12 d12 divided avss sky130_fd_pr__res_high_po w=2 l=80
xd11 divided d10 avss sky130_fd_pr__res_high_po w=2 l=80
xd10 d10 d9 avss sky130_fd_pr__res_high_po w=2 l=80
xd9 d9 d8 avss sky130_fd_pr__res_high_po w=2 l=80
xd8 d8 d7 avss sky130_fd_pr__res_high_po w=2 l=80
xd7 d7 d6 avss sky130_fd_pr__res_high_po w=2 l=80
xd6 d6 d5 avss sky130_fd_pr__res_high_po w=2 l=80
xd5 d5 d4 avss sky130_fd_pr__res_high_po w=2 l=80
xd4 d4 d3 avss sky130_fd_pr__res_high_po w=2 l=80
xd3 d3 d2 avss sky130_fd_pr__res_high_po w=2 l=80
xd2 d2 d1 avss sky130_fd_pr__res_high_po w=2 l=80
xd1 d1 avss avss sky130_fd_pr__res_high_po w=2 l=80

* RIPPLE FILTER
* The node wiring returns to avss, so any supply ripple that agnd carries reaches the nodes
* as a current. About 1 Mohm and 7.5 pF put a corner near 21 kHz under the tap. A 5 kHz
* corner rejected more, but agnd then lagged the supply ramp so far that every node fell
* out of its window at power-up.
xrf1 divided f1 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf2 f1 f2 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf3 f2 f3 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf4 f3 f4 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf5 f4 f5 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf6 f5 f6 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf7 f6 f7 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf8 f7 f8 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf9 f8 f9 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf10 f9 reference avss sky130_fd_pr__res_high_po w=0.35 l=100
xcf reference avss sky130_fd_pr__cap_mim_m3_1 w=61 l=61

* BIAS
xmb ibias ibias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=4 mult=4 ad=1.55 as=1.55 pd=10.31 ps=10.31
xmt tail ibias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=4 mult=4 ad=1.55 as=1.55 pd=10.31 ps=10.31

* INPUT PAIR
* Large pMOS with their wells on the tail, to keep flicker noise low at 1 kHz.
xm1 nd agnd tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=10 mult=10 ad=1.55 as=1.55 pd=10.31 ps=10.31
xm2 o1 reference tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 m=10 mult=10 ad=1.55 as=1.55 pd=10.31 ps=10.31
* The mirror load has the W/L of the output nMOS that it biases at 25 times the area,
* because its flicker noise dominated agnd at 1 kHz.
xm3 nd nd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=10 m=4 mult=4 ad=0.96875 as=0.96875 pd=6.56 ps=6.56
xm4 o1 nd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6.25 l=10 m=4 mult=4 ad=0.96875 as=0.96875 pd=6.56 ps=6.56

* OUTPUT STAGE
xmno agnd o1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 m=10 mult=10 ad=1.55 as=1.55 pd=10.31 ps=10.31
xmpo agnd gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=30 mult=30 ad=0.775 as=0.775 pd=5.31 ps=5.31

* CLASS-AB CONTROL
* xmnr copies about a fifth of the nMOS output current and takes it from the 5 uA that xmi0
* draws out of the pMOS diode xmdp, so the pMOS output turns down as the nMOS turns up.
* The pMOS side can still source 15 times what is left in xmdp.
xmnr rep o1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=7.335 l=4 m=3 mult=3 ad=1.13692 as=1.13692 pd=7.645 ps=7.645
xmpr1 rep rep avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmpr2 gp rep avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmdp gp gp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmi0 gp nd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31

* COMPENSATION
* The Miller capacitor is large because 256 pF sits directly on agnd. It keeps the crossover
* near 0.5 to 1 MHz, well under the output pole that the decoupling makes.
xrz agnd cz avss sky130_fd_pr__res_high_po w=1 l=14
xcc cz o1 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* DECOUPLING
* The whole input current returns into agnd at a few MHz, and agnd's voltage reaches iout
* through the pin's capacitance and the conveyors' Y-to-X lag. Direct capacitance keeps agnd
* under about 300 ohm from 0.3 to 100 MHz. It also outweighs the negative capacitance, about
* three times the source's own, that a photodiode of up to 50 pF reflects onto agnd.
xcd0 agnd avss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcd1 agnd avss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcd2 agnd avss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcd3 agnd avss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcd4 agnd avss sky130_fd_pr__cap_mim_m3_1 w=160 l=160
.ends agnd
