* hammer-pole output offset current with no input
.include $ROOT/cells/integrator_2.spice
.include $ROOT/cells/integrator_3.spice
.include $ROOT/cells/hammer_pole.spice
.include $ROOT/benches/frontend.spice

vdd avdd 0 {vdd}
vadc avdd_adc 0 {vdd}
xdut avdd 0 iin iout agnd trim4 trim3 trim2 trim1 trim0 hammer_pole
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code=16
xsensor iin 0 photodiode
vout iout adc 0
xadc adc agnd avdd_adc 0 adc_input

.control
op
let iout_ua = i(vout) * 1e6
let agnd_v = v(agnd)
echo "iout_ua = $&iout_ua"
echo "agnd_v = $&agnd_v"
.endc
.end
