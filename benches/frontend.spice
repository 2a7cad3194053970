* PHOTODIODE
* About 10 pF at 1.5 V reverse bias: half junction, half MIM, 100 Mohm shunt.
.subckt photodiode cathode anode
xjunction anode cathode sky130_fd_pr__diode_pw2nd_05v5 area=6000 perim=310
xplate cathode anode sky130_fd_pr__cap_mim_m3_1 w=49.6 l=49.6
rshunt cathode anode 100meg
.ends photodiode

* ADC INPUT
* A conveyor X port on its own supply and reference, Y at the filter's agnd.
.subckt adc_input in agnd avdd_adc avss
xbias avdd_adc avss ibias spare1 spare2 spare3 spare4 spare5 spare6 spare7 spare8 bias
rspare1 spare1 avdd_adc 1
rspare2 spare2 avdd_adc 1
rspare3 spare3 avdd_adc 1
rspare4 spare4 avdd_adc 1
rspare5 spare5 avdd_adc 1
rspare6 spare6 avdd_adc 1
rspare7 spare7 avdd_adc 1
rspare8 spare8 avdd_adc 1
xconveyor agnd in zout zout zout ibias avdd_adc avss moccii
vzout zout avss {vdd/2}
.ends adc_input

* CODE PINS
* Each pin is driven from the bench's avdd level through 1 kohm, as a tester's driver would.
.subckt code_pins trim4 trim3 trim2 trim1 trim0 high low code=16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
edrive4 drive4 low high low {bit4}
edrive3 drive3 low high low {bit3}
edrive2 drive2 low high low {bit2}
edrive1 drive1 low high low {bit1}
edrive0 drive0 low high low {bit0}
rdrive4 drive4 trim4 1k
rdrive3 drive3 trim3 1k
rdrive2 drive2 trim2 1k
rdrive1 drive1 trim1 1k
rdrive0 drive0 trim0 1k
.ends code_pins
