* hammer-pole cutoff at mid-code against the source capacitance on iin
.include $ROOT/cells/integrator_2.spice
.include $ROOT/cells/integrator_3.spice
.include $ROOT/cells/hammer_pole.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/frontend.spice

.param cpd = 2p

vdd avdd 0 {vdd}
vadc avdd_adc 0 {vdd}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
xwires xdut.sum xdut.node1 xdut.node2 xdut.node3 iin iout iout_bp iout_br iout_hp analog_ground 0 wire_loads
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code=16
xsensor iin 0 photodiode cpd={cpd}
isignal iin 0 dc 0 ac 1u
vout iout adc 0
xadc adc analog_ground avdd_adc 0 adc_input
vout_bp iout_bp adc_bp 0
xadc_bp adc_bp analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_br iout_br adc_br 0
xadc_br adc_br analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_hp iout_hp adc_hp 0
xadc_hp adc_hp analog_ground avdd_adc 0 adc_input tie={tie_others}

.control
set wr_singlescale
set wr_vecnames
save i(vout)

* ONE RESPONSE PER SOURCE
* 2 pF stands for a tester's probe, 50 pF and 100 pF for large sensors.
alterparam cpd = 2p
reset
ac dec 100 100 1meg
let gain_db = db(i(vout) / 1u)
wrdata source_2p.txt gain_db

alterparam cpd = 50p
reset
ac dec 100 100 1meg
let gain_db = db(i(vout) / 1u)
wrdata source_50p.txt gain_db

alterparam cpd = 100p
reset
ac dec 100 100 1meg
let gain_db = db(i(vout) / 1u)
wrdata source_100p.txt gain_db
.endc
.end
