.subckt moccii y x zp1 zp2 zn ibias avdd avss

* BIAS

* the bias block sinks 5 uA from this diode
xmpb ibias ibias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
* half current for the pMOS follower
xmpf follow_p ibias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
* quarter current for the nMOS cascode bias
xmpcn casc_n ibias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 m=1 mult=1 ad=0.775 as=0.775 pd=5.31 ps=5.31

* Long diode puts casc_n about 0.3 V above the gate drop of an nMOS cascode, so the
* nMOS mirror devices sit near 0.3 V of drain voltage at every corner.
xmncn casc_n casc_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 m=1 mult=1 ad=0.155 as=0.155 pd=1.31 ps=1.31

* pMOS follower current returns through this diode, so bias_n costs no extra branch
xmnb bias_n bias_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
* wide sinks keep follow_n usable down to 0.1 V
xmns follow_n bias_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31
xmnl mirror_p bias_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=2 mult=2 ad=1.55 as=1.55 pd=10.31 ps=10.31

* Replica of the level-shifted pMOS input at its current density (2.5 uA in 26.5 um
* against 4.25 uA in 45 um), loaded by a diode-connected cascode. The output mirror
* devices then sit at the drain voltage of the input device at every corner. A plain
* diode bias missed it by 0.2 V at fs, which gave 40 nA of systematic offset. The
* nMOS follower current runs this branch.
xmpr replica_d replica_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8.835 l=9 m=3 mult=3 ad=1.36942 as=1.36942 pd=9.145 ps=9.145
xmlr avdd replica_d replica_g replica_g sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=5 mult=5 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmnlr replica_g bias_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=1 mult=1 ad=1.55 as=1.55 pd=10.31 ps=10.31
xmpcr casc_p casc_p replica_d avdd sky130_fd_pr__pfet_g5v0d10v5 w=8.835 l=1 m=3 mult=3 ad=1.36942 as=1.36942 pd=9.145 ps=9.145

* TRANSLINEAR INPUT

* Followers run at 2.5 uA and the X pair is 1.7 times as wide, so the loop sets 4.25 uA
* in the X pair and in every mirror. Less quiescent current means less mirror noise
* (the dynamic range), and more R_x (6.1 to 7.6 kohm), which the trim takes up.
* Every loop device is in weak inversion. The nMOS pair sits in isolated p-wells with
* body tied to source, and the pMOS pair has wells tied to source.
xmn1 casc_p y follow_n follow_n sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=10 mult=10 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmp1 bias_n y follow_p follow_p sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=10 mult=10 ad=1.55 as=1.55 pd=10.31 ps=10.31

* X output pair
xmn2 drain_p follow_p x x sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=17 mult=17 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmp2 mirror_n follow_n x x sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=17 mult=17 ad=1.55 as=1.55 pd=10.31 ps=10.31

* PMOS MIRROR INPUT

* A plain diode would hold drain_p a full Vsg below avdd and clip the top of the X
* window at slow_cold. The nMOS follower shifts the gate down instead, so drain_p
* sits 0.3 to 0.45 V below avdd.
xmpm drain_p mirror_p avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmls avdd drain_p mirror_p mirror_p sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=10 mult=10 ad=0.775 as=0.775 pd=5.31 ps=5.31

* Compensation of the level-shift loop. The zero of the 50 kohm resistor and the MIM
* unit cancels the follower pole on mirror_p, and the resistor tracks the bias current.
xrz drain_p comp avss res_50k
xcc comp avdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* NMOS MIRROR INPUT

* low-voltage cascode input
xmnci mirror_n casc_n source_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmnm source_n mirror_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=4 mult=4 ad=0.5425 as=0.5425 pd=3.81 ps=3.81

* Z+ OUTPUTS

* Mirror devices are 405 um2 (p) and 238 um2 (n), sized for the offset of each output.
* At 270 and 120 um2 each Z+ term carried about 90 nA and the filter's sigma read 0.22 uA.
* The n side is the longer because its gate node sets no loop pole, while the p gate
* node is the level-shift follower's load. The n mirrors are 14/17, not 20/12: at the
* same area a lower gm/I carries less channel noise into the outputs. Its higher Vgs
* lifts mirror_n toward the X window's low end: at 5 uA the window's beta fell to
* 0.984 at slow_cold, and at 4.25 uA it holds 0.987.
xmp_zp1 zp1_p mirror_p avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmpc_zp1 zp1 casc_p zp1_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmnc_zp1 zp1 casc_n zp1_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmn_zp1 zp1_n mirror_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=4 mult=4 ad=0.5425 as=0.5425 pd=3.81 ps=3.81

xmp_zp2 zp2_p mirror_p avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmpc_zp2 zp2 casc_p zp2_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmnc_zp2 zp2 casc_n zp2_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmn_zp2 zp2_n mirror_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=4 mult=4 ad=0.5425 as=0.5425 pd=3.81 ps=3.81

* Z- OUTPUT

* The two turn-around mirrors run at half current (half width) to stay inside the
* supply budget. Z- serves only outside the loop.
xmp_turn_n turn_n_p mirror_p avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=3 mult=3 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmpc_turn_n mirror_n2 casc_p turn_n_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 m=3 mult=3 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmnc_turn_n mirror_n2 casc_n turn_n_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmn_turn_n turn_n_n mirror_n2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=2 mult=2 ad=0.5425 as=0.5425 pd=3.81 ps=3.81

xmn_turn_p turn_p_n mirror_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=2 mult=2 ad=0.5425 as=0.5425 pd=3.81 ps=3.81
xmnc_turn_p mirror_p2 casc_n turn_p_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=2 mult=2 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmpc_turn_p mirror_p2 casc_p turn_p_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 m=3 mult=3 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmp_turn_p turn_p_p mirror_p2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=3 mult=3 ad=1.1625 as=1.1625 pd=7.81 ps=7.81

xmp_zn zn_p mirror_p2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=9 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmpc_zn zn casc_p zn_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=1 m=6 mult=6 ad=1.1625 as=1.1625 pd=7.81 ps=7.81
xmnc_zn zn casc_n zn_n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=4 mult=4 ad=0.775 as=0.775 pd=5.31 ps=5.31
xmn_zn zn_n mirror_n2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=17 m=4 mult=4 ad=0.5425 as=0.5425 pd=3.81 ps=3.81

.ends moccii
