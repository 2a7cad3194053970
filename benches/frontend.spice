* PHOTODIODE
* Half junction and half MIM at 1.5 V of reverse bias, 10 pF unless the bench gives cpd.
.subckt photodiode cathode anode cpd=10p rshunt=100meg
.param scale = {cpd / 10p}
xjunction anode cathode sky130_fd_pr__diode_pw2nd_05v5 area={6000 * scale} perim={310 * sqrt(scale)}
xplate cathode anode sky130_fd_pr__cap_mim_m3_1 w={49.6 * sqrt(scale)} l={49.6 * sqrt(scale)}
rshunt cathode anode {rshunt}
.ends photodiode

* ADC INPUT
* A conveyor X port on its own supply and reference, Y at the filter's agnd. With tie=1 the
* pin is tied to agnd through 1 mohm instead, as a system ties an output that it does not use.
.param tie_others = 0
.subckt adc_input in analog_ground avdd_adc avss tie=0
rtie in analog_ground {1e12 - (1e12 - 1m) * tie}
xbias avdd_adc avss ibias spare1 spare2 spare3 spare4 spare5 spare6 spare7 spare8 spare9 bias
rspare1 spare1 avdd_adc 1
rspare2 spare2 avdd_adc 1
rspare3 spare3 avdd_adc 1
rspare4 spare4 avdd_adc 1
rspare5 spare5 avdd_adc 1
rspare6 spare6 avdd_adc 1
rspare7 spare7 avdd_adc 1
rspare8 spare8 avdd_adc 1
rspare9 spare9 avdd_adc 1
xconveyor analog_ground in zout zout zout ibias avdd_adc avss moccii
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

* CODE WRITE
* The drive of code_pins, moving from code before to code after with 10 ns edges at time at.
.subckt code_write trim4 trim3 trim2 trim1 trim0 high low before=16 after=12 at=400u
.param before4 = {floor(before/16)}
.param before3 = {floor(before/8) - 2*floor(before/16)}
.param before2 = {floor(before/4) - 2*floor(before/8)}
.param before1 = {floor(before/2) - 2*floor(before/4)}
.param before0 = {before - 2*floor(before/2)}
.param after4 = {floor(after/16)}
.param after3 = {floor(after/8) - 2*floor(after/16)}
.param after2 = {floor(after/4) - 2*floor(after/8)}
.param after1 = {floor(after/2) - 2*floor(after/4)}
.param after0 = {after - 2*floor(after/2)}
* The write level ramps from 0 to vdd in 10 ns, and each driver moves linearly from its bit
* before to its bit after (with high at vdd, as in every bench). Drivers linear in their
* controls, as in code_pins: with B-source drivers KLU found no operating point at any
* corner once the mirrors changed (doc/notes/filter-operating-point-solver.md).
vwrite write low pwl(0 0 {at} 0 {at + 10n} {vdd})
edrive4 drive4 low poly(2) high low write low 0 {before4} {after4 - before4}
edrive3 drive3 low poly(2) high low write low 0 {before3} {after3 - before3}
edrive2 drive2 low poly(2) high low write low 0 {before2} {after2 - before2}
edrive1 drive1 low poly(2) high low write low 0 {before1} {after1 - before1}
edrive0 drive0 low poly(2) high low write low 0 {before0} {after0 - before0}
rdrive4 drive4 trim4 1k
rdrive3 drive3 trim3 1k
rdrive2 drive2 trim2 1k
rdrive1 drive1 trim1 1k
rdrive0 drive0 trim0 1k
.ends code_write
