* hammer-pole output offset current with no input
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
vout iout adc 0
xadc adc analog_ground avdd_adc 0 adc_input
vout_bp iout_bp adc_bp 0
xadc_bp adc_bp analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_br iout_br adc_br 0
xadc_br adc_br analog_ground avdd_adc 0 adc_input tie={tie_others}
vout_hp iout_hp adc_hp 0
xadc_hp adc_hp analog_ground avdd_adc 0 adc_input tie={tie_others}

* CORE CURRENT COPY
* The drawn reference's extraction renumbers its resistor segments, so the core current is read
* from the labelled net nr across a copy of the same four segments.
ecore_copy core_copy 0 xdut.xbias.nr 0 1
vcore_copy core_copy rcopy0 0
xrcopy1 rcopy0 rcopy1 0 sky130_fd_pr__res_high_po w=2 l=35.325
xrcopy2 rcopy1 rcopy2 0 sky130_fd_pr__res_high_po w=2 l=35.325
xrcopy3 rcopy2 rcopy3 0 sky130_fd_pr__res_high_po w=2 l=35.325
xrcopy4 rcopy3 0 0 sky130_fd_pr__res_high_po w=2 l=35.325

.control
op
let iout_ua = i(vout) * 1e6
echo "iout_ua = $&iout_ua"
let iout_bp_ua = i(vout_bp) * 1e6
echo "iout_bp_ua = $&iout_bp_ua"
let iout_br_ua = i(vout_br) * 1e6
echo "iout_br_ua = $&iout_br_ua"
let iout_hp_ua = i(vout_hp) * 1e6
echo "iout_hp_ua = $&iout_hp_ua"

* REFERENCE AND ANALOG GROUND OF THIS SAMPLE
* A sample whose reference is dead or still starting shows here, not as a small offset.
let iref_ua = i(vcore_copy) * 1e6
let agnd_fraction = v(analog_ground) / v(avdd)
echo "iref_ua = $&iref_ua"
echo "agnd_fraction = $&agnd_fraction"
.endc
.end
