* agnd buffer with its bias and its load in the filter

vdd avdd 0 {vdd}
vsupply avdd avdda 0

xbias avdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 iba bias
xagnd avdda 0 iba analog_ground agnd

* CONVEYOR IBIAS LOADS
xl0 ib0 ib0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl2 ib2 ib2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl3 ib3 ib3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl4 ib4 ib4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl5 ib5 ib5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl6 ib6 ib6 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl7 ib7 ib7 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xl8 ib8 ib8 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

* FILTER LOAD
* Fitted to the admittance that the whole filter presents to agnd at typical, 0.2 to 12 MHz.
* The photodiode on iin returns through the conveyors as -28.8 pF times a second-order lag
* (their poles near 6.6 MHz, Q of 1.3) and a further pole at 2.35 MHz. That is -29 pF at
* low frequency and up to -0.47 mS near 4 MHz. Bank and wire parasitics give the 3.4 pF.
cbank analog_ground 0 3.4p
elag lag1 0 analog_ground 0 1
rlag lag1 lag2 1837
llag lag2 lag3 58.8u
clag lag3 0 10p
epole pole1 0 lag3 0 1
rpole pole1 pole2 1k
cpole pole2 0 67.7p
edrive drive 0 pole2 0 1
vsense drive couple 0
ccouple couple 0 28.8p
fphotodiode 0 analog_ground vsense 1

* PROBES
iprobe 0 xagnd.reference dc 0 ac 0
iload analog_ground 0 dc 0 ac 0

* WORKING POINT GUESS
.nodeset v(analog_ground)={vdd/2} v(xagnd.reference)={vdd/2} v(xagnd.o1)=0.88 v(xagnd.nd)=0.9 v(xagnd.gp)={vdd-1.1}
+ v(xagnd.tail)={vdd-0.65} v(xagnd.rep)={vdd-1.2} v(iba)={vdd-1.1}
+ v(xbias.vbn)=0.77 v(xbias.vbp)={vdd-1.2} v(xbias.nr)=0.115 v(xbias.vbo)=0.86 v(xbias.vcn)=1.26
+ v(xbias.nref)=0.32 v(xbias.kick)=0 v(xbias.sense)={vdd} v(ib0)={vdd-1.3} v(ib1)={vdd-1.3} v(ib2)={vdd-1.3}
+ v(ib3)={vdd-1.3} v(ib4)={vdd-1.3} v(ib5)={vdd-1.3} v(ib6)={vdd-1.3} v(ib7)={vdd-1.3}

.control

* OPERATING POINT
op
let agnd_v = v(analog_ground)
let supply_ua = i(vsupply) * 1e6
print agnd_v
echo "supply_ua = $&supply_ua"

* LOAD REGULATION
dc iload -30u 30u 30u
let iload_error_mv = -1
let level = v(analog_ground)
let iload_error_mv = 1e3 * max(abs(level[0] - level[1]), abs(level[2] - level[1]))
if iload_error_mv lt 0
  echo "error: no load sweep"
  quit 1
end
echo "iload_error_mv = $&iload_error_mv"

* LOOP GAIN
* The probe current drives the tap, H = v(agnd)/v(tap) and the follower's loop gain is
* T = H/(1-H), so the loop is never opened.
alter iprobe acmag = 1
ac dec 50 10 100meg
let loop = (v(analog_ground) / v(xagnd.reference)) / (1 - v(analog_ground) / v(xagnd.reference))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
meas ac crossover when loop_db=0 fall=1
if crossover lt 0
  echo "error: loop gain never falls through 0 dB with the photodiode load"
  quit 1
end
let crossover_deg = 999
meas ac crossover_deg find loop_deg at=crossover
* A negative net capacitance on agnd puts a pole in the right half plane, and the
* readout then leaves 0 to 180 degrees.
let phase_margin_deg = 180 + crossover_deg
if (phase_margin_deg lt 0) or (phase_margin_deg gt 180)
  echo "error: phase_margin_deg out of range, the loop is not a stable follower"
  quit 1
end
let crossover_mhz = crossover / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"

* PHOTODIODE 15 PF
alter ccouple = 43.2p
ac dec 50 10 100meg
let loop = (v(analog_ground) / v(xagnd.reference)) / (1 - v(analog_ground) / v(xagnd.reference))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
meas ac crossover when loop_db=0 fall=1
if crossover lt 0
  echo "error: loop gain never falls through 0 dB with the 15 pF photodiode load"
  quit 1
end
let crossover_deg = 999
meas ac crossover_deg find loop_deg at=crossover
let phase_margin_pd15_deg = 180 + crossover_deg
if (phase_margin_pd15_deg lt 0) or (phase_margin_pd15_deg gt 180)
  echo "error: phase_margin_pd15_deg out of range, the loop is not a stable follower"
  quit 1
end
echo "phase_margin_pd15_deg = $&phase_margin_pd15_deg"

* NO PHOTODIODE
alter ccouple = 1e-18
ac dec 50 10 100meg
let loop = (v(analog_ground) / v(xagnd.reference)) / (1 - v(analog_ground) / v(xagnd.reference))
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let crossover = -1
meas ac crossover when loop_db=0 fall=1
if crossover lt 0
  echo "error: loop gain never falls through 0 dB without the photodiode"
  quit 1
end
let crossover_deg = 999
meas ac crossover_deg find loop_deg at=crossover
let phase_margin_nopd_deg = 180 + crossover_deg
if (phase_margin_nopd_deg lt 0) or (phase_margin_nopd_deg gt 180)
  echo "error: phase_margin_nopd_deg out of range, the loop is not a stable follower"
  quit 1
end
echo "phase_margin_nopd_deg = $&phase_margin_nopd_deg"

* OUTPUT IMPEDANCE
alter ccouple = 28.8p
alter iprobe acmag = 0
alter iload acmag = 1
ac dec 50 10 1meg
let impedance = mag(v(analog_ground))
let zout_ohm_150k = -1
meas ac zout_ohm_150k find impedance at=150e3
if zout_ohm_150k lt 0
  echo "error: no output impedance at 150 kHz"
  quit 1
end
echo "zout_ohm_150k = $&zout_ohm_150k"

* NOISE
alter iload acmag = 0
* KLU has no .noise, so this block bench goes back to Sparse for it.
option sparse
noise v(analog_ground) iprobe dec 20 1k 100k
setplot previous
let noise_nv_max = -1
let density = onoise_spectrum * 1e9
let noise_nv_1k = density[0]
let noise_nv_max = vecmax(density)
if noise_nv_max lt 0
  echo "error: no noise spectrum"
  quit 1
end
echo "noise_nv_1k = $&noise_nv_1k"
echo "noise_nv_max = $&noise_nv_max"
.endc
.end
