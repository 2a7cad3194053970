.subckt hammer_pole avdd avss iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0

* REFERENCE AND ANALOG GROUND
xbias avdd avss ib_input ib_int1 ib_int2 ib_int3 ib_lowpass ib_tap2 ib_tap1 ib_buffer ib_hold ib_agnd bias
xagnd avdd avss ib_agnd agnd agnd

* INPUT BUFFER
* The source sits on this conveyor's X, so its capacitance meets R_x outside the loop
* (a pole near 0.45 MHz at 50 pF) instead of splitting the feedback currents in sum.
xbuffer quiet iin sum agnd agnd ib_buffer avdd avss moccii

* QUIET LEVEL FOR THE SOURCE
* The source returns to avss, so iin must not follow agnd's share of supply ripple. The
* buffer's Y senses agnd through about 1 Mohm with 30 pF to avss, a corner near 5 kHz.
xrq1 agnd q1 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq2 q1 q2 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq3 q2 q3 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq4 q3 q4 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq5 q4 q5 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq6 q5 q6 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq7 q6 q7 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq8 q7 q8 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq9 q8 q9 avss sky130_fd_pr__res_high_po w=0.35 l=100
xrq10 q9 quiet avss sky130_fd_pr__res_high_po w=0.35 l=100
xcq quiet avss sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* INPUT CONVEYOR
* Its Z+ into node 1 closes the loop negative, at a gain of 3/4 so that no capacitor node
* swings past 150 mV; the feedback copies and the output copy restore it with 4/3.
* Its X carries s^3/D of the input, which the loop holds at zero at DC: one unit copy is the
* high-pass output and another the band-reject output's s^3 term.
xinput agnd sum node1 iout_hp iout_br agnd ib_input avdd avss moccii_input

* INTEGRATORS (time constants 0.5 : 1 : 2)
xint1 node1 node2 sum agnd hold trim4 trim3 trim2 trim1 trim0 ib_int1 avdd avss integrator_1
xint2 node2 node3 sum agnd hold trim4 trim3 trim2 trim1 trim0 ib_int2 avdd avss integrator_2
xint3 node3 agnd sum agnd hold trim4 trim3 trim2 trim1 trim0 ib_int3 avdd avss integrator_3

* HOLD LEVEL FOR THE OFF BRANCHES
* A replica conveyor whose Z- pulls its own Y until its X sits at agnd, so hold rests at
* agnd minus the X shift, as the capacitor nodes do. The 2.6 pF MIM sets the loop's single
* pole near 1 MHz, well below the mirror poles, and the off branches only slow it.
xhold hold xhold agnd agnd hold ib_hold avdd avss moccii
xrhold xhold agnd avss res_50k
xchold hold agnd sky130_fd_pr__cap_mim_m3_1 w=36.6 l=36.6

* LOW-PASS TAP
* Senses node 3: 3/4 of 1/D, so both 4/3 copies carry the unit low-pass term.
xlowpass node3 xlowpass iout_br iout agnd ib_lowpass avdd avss moccii_lowpass
xrlowpass xlowpass agnd avss res_50k

* NODE TAPS
* Node 1 and node 2 carry 3/4 of 2s^2/D and 2s/D. Their 2/3 copies sum to (s^2 + s)/D, the
* band-pass, whose (s + 1) cancels against D's. With the s^3 and low-pass terms the same
* copies give (s^3 + s^2 + s + 1)/D, the band-reject.
xtap2 node2 xtap2 iout_bp iout_br agnd ib_tap2 avdd avss moccii_tap
xrtap2 xtap2 agnd avss res_50k
xtap1 node1 xtap1 iout_bp iout_br agnd ib_tap1 avdd avss moccii_tap
xrtap1 xtap1 agnd avss res_50k
.ends hammer_pole
