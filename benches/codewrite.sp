* hammer-pole trim code written at 400 us, 10 kHz tone through the photodiode
.include $ROOT/cells/integrator_2.spice
.include $ROOT/cells/integrator_3.spice
.include $ROOT/cells/hammer_pole.spice
.include $ROOT/benches/wire_loads.spice
.include $ROOT/benches/frontend.spice

* WRITE
* change = 100*before + after: 1612 for 16 to 12, 31 for 0 to 31 (every branch switched on),
* 1516 for 15 to 16 (the most significant branch on, the others off).
.param change = 1612
.param reference = 0
.param after = {change - 100*floor(change/100)}
.param before = {reference*after + (1 - reference)*floor(change/100)}

* The supply is already up at t = 0, so the run starts from the operating point and the
* tone's start has died away long before the write.
vdd avdd 0 {vdd}
vadc avdd_adc 0 {vdd}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
xwires xdut.sum xdut.node1 xdut.node2 xdut.node3 iin iout iout_bp iout_br iout_hp analog_ground 0 wire_loads
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_write before={before} after={after} at=400u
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* WRITE
tran 0.2u 500u 0 0.2u
wrdata codewrite.txt i(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* REFERENCE
* The new code from the start, with the same tone and step, so the write above has nothing to change.
alterparam reference = 1
reset
tran 0.2u 500u 0 0.2u
wrdata codewrite_reference.txt i(vout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
