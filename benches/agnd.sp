* hammer-pole analog-ground loop in the whole filter, photodiode connected
.include $ROOT/cells/integrator_2.spice
.include $ROOT/cells/integrator_3.spice
.include $ROOT/cells/hammer_pole.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/frontend.spice

vdd avdd 0 {vdd}
vadc avdd_adc 0 {vdd}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
xwires xdut.sum xdut.node1 xdut.node2 xdut.node3 iin iout iout_bp iout_br iout_hp analog_ground 0 wire_loads
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code=16
xsensor iin 0 photodiode cpd={cpd}
vout iout adc 0
xadc adc analog_ground avdd_adc 0 adc_input
vout_bp iout_bp adc_bp 0
xadc_bp adc_bp analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_br iout_br adc_br 0
xadc_br adc_br analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_hp iout_hp adc_hp 0
xadc_hp adc_hp analog_ground avdd_adc 0 adc_input tie={tie_others}

.param cpd=10p

* PROBE
* A current into the filtered tap moves the buffer's reference without opening the loop.
iprobe 0 xdut.xagnd.reference dc 0 ac 1u
izprobe 0 analog_ground dc 0 ac 0

.control
save v(analog_ground) v(xdut.xagnd.reference)
op

* LOOP GAIN
* For a unity-gain follower H = v(analog_ground)/v(reference) = T/(1+T), so T = H/(1-H).
ac dec 50 10 100meg
let follow = v(analog_ground) / v(xdut.xagnd.reference)
let loop = follow / (1 - follow)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
let phase_margin_deg = 180 + crossover_deg
let crossover_mhz = crossover / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"

* IMPEDANCE WHERE THE INPUT CURRENT RETURNS
alter iprobe acmag = 0
alter izprobe acmag = 1
ac dec 50 300k 100meg
let zagnd = mag(v(analog_ground))
let agnd_zmax_ohm = vecmax(zagnd)
echo "agnd_zmax_ohm = $&agnd_zmax_ohm"
.endc
.end
