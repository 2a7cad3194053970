* integrator_2 bank capacitance on its input node at every code
.include $ROOT/cells/bias.spice
.include $ROOT/cells/agnd.spice
.include $ROOT/cells/res_50k.spice
.include $ROOT/cells/moccii.spice
.include $ROOT/benches/frontend.spice

.param code = 0

vdd avdd 0 {vdd}

* REFERENCE AND ANALOG GROUND
xbias avdd 0 ib_dut ib_outp ib_fb spare3 spare4 spare5 spare6 spare7 spare8 iba bias
xagnd avdd 0 iba analog_ground agnd
rspare3 spare3 avdd 1
rspare4 spare4 avdd 1
rspare5 spare5 avdd 1
rspare6 spare6 avdd 1
rspare7 spare7 avdd 1
rspare8 spare8 avdd 1

* INTEGRATOR WITH ITS INPUT HELD AT AGND
xdut in outp fb analog_ground hold trim4 trim3 trim2 trim1 trim0 ib_dut avdd 0 integrator_2
* off branches held at the node's level, as the filter's replica holds them
vlevel hold analog_ground dc 0
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code={code}
vnode in analog_ground dc 0 ac 1

* NEXT-STAGE LOADS
xloadp analog_ground outp zoutp zoutp zoutp ib_outp avdd 0 moccii
vzoutp zoutp 0 {vdd/2}
xloadf analog_ground fb zoutf zoutf zoutf ib_fb avdd 0 moccii
vzoutf zoutf 0 {vdd/2}

.control
setplot new
set bankplot = $curplot
let code = vector(32)
* vector() counts up from 0, so zero it: a code whose run is lost must read as no capacitance.
let capacitance = 0 * vector(32)
setscale code

* ONE AC POINT PER CODE
* Read at 1 kHz, where every corner's capacitance is flat within 0.004 % from 100 Hz to 10 kHz.
* The switches' on-resistance already takes 0.4 % off code 31 at 100 kHz at slow_cold.
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $value
  reset
  ac lin 1 1k 1k
  let bank_cap = -imag(i(vnode)) / (2 * pi * real(frequency))
  set acplot = $curplot
  setplot $bankplot
  let capacitance[$value] = {$acplot}.bank_cap
  destroy $acplot
end

set wr_singlescale
set wr_vecnames
wrdata bank.txt capacitance
.endc
.end
