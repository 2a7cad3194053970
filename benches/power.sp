* hammer-pole supply power with a full-scale 10 kHz tone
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
xsensor iin 0 photodiode
isignal iin 0 sin(0 2u 10k)
vout iout adc 0
xadc adc analog_ground avdd_adc 0 adc_input
vout_bp iout_bp adc_bp 0
xadc_bp adc_bp analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_br iout_br adc_br 0
xadc_br adc_br analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_hp iout_hp adc_hp 0
xadc_hp adc_hp analog_ground avdd_adc 0 adc_input tie={tie_others}

.control
save i(vdd) v(avdd)
tran 0.2u 400u 0 0.2u
let supply_w = -i(vdd) * v(avdd)
meas tran supply_avg avg supply_w from=100u to=400u
let total_mw = supply_avg * 1000
echo "total_mw = $&total_mw"
.endc
.end
