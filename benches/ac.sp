* hammer-pole small-signal response at mid-code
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
save i(vout) v(analog_ground) v(xdut.xint1.x) v(xdut.xint2.x) v(xdut.xint3.x) v(xdut.xlowpass) v(xdut.xtap1) v(xdut.xtap2)

* DC CHECK: X PORTS OF THE CAPACITOR NODES AT AGND WITH NO INPUT
* The input buffer and input conveyor sense agnd itself, so their X ports sit one shift higher.
op
let dx = vector(6)
let dx[0] = abs(v(xdut.xint1.x) - v(analog_ground))
let dx[1] = abs(v(xdut.xint2.x) - v(analog_ground))
let dx[2] = abs(v(xdut.xint3.x) - v(analog_ground))
let dx[3] = abs(v(xdut.xlowpass) - v(analog_ground))
let dx[4] = abs(v(xdut.xtap1) - v(analog_ground))
let dx[5] = abs(v(xdut.xtap2) - v(analog_ground))
let x_dc_max_mv = vecmax(dx) * 1000
echo "x_dc_max_mv = $&x_dc_max_mv"

* RESPONSE
ac dec 50 100 100meg
let gain_db = db(i(vout) / 1u)
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db
.endc
.end
