# hammer-pole

hammer-pole is a current-in, current-out third-order Butterworth low-pass for SKY130, placed between a photodiode (or another current-output sensor) and the ADC of a sensor chip. It cuts off at 50 kHz, takes 2 uA peak at full scale and runs from one 3.0 to 3.6 V analog supply. A 5-bit code on pins trims the cutoff to within 3 % at 27 C. The same loop gives a band-pass, a band-reject and a high-pass output, each on its own pin and trimmed by the same code.

The filter is the follow-the-leader structure of the multiple-output second-generation current conveyor (MOCCII) universal filter of "Systematic Design of Universal Current Mode Filter" (Wang Cui, sections 2 and 3): eight conveyors, grounded 50 kohm res_high_po resistors and grounded MIM capacitors, with integrator time constants in the ratio 0.5 : 1 : 2 from s³ + 2s² + 2s + 1. Published designs of this kind set the cutoff by the absolute R·C product and treat the conveyor as ideal. Here every capacitor is a binary-weighted MIM bank with 25 fixed units and 31 switched ones, and one shared code drives all three banks, so the cutoff is trimmed while Q stays a ratio. The source sits on a buffer conveyor, so its capacitance stays out of the loop and a part trimmed with a tester's probe keeps its cutoff with its sensor.

```
                            +------------------ feedback Z+ copies -------------------+
                            |                   |                         |           |
 iin --->(buffer)--> sum --->(input conveyor)--> node 1 --[integrator_1]--> node 2 --[integrator_2]--> node 3 --[integrator_3]
         Y = quiet agnd       Y = agnd     |      |                          |                          |
                                           |   [tap1]                     [tap2]                 [low-pass tap]
                                           |    |  |                       |  |                     |   |
                              iout_hp <----+    |  +--> iout_bp <----------+  |                     |   +---> iout
                              iout_br <----+----+-------------------------------+---------------------+
```

The input conveyor's X carries s³/D of the input and the node taps carry the s² and s terms, with D = s³ + 2s² + 2s + 1 normalized to the cutoff. Unit copies of the first give the high-pass and one term of the band-reject, 2/3 copies of the node taps sum to the band-pass s/(s² + s + 1), and the four terms together make the band-reject (s² + 1)/(s² + s + 1). Nodes 1 and 2 sit behind small lead resistors, whose zeros cancel most of the conveyors' mirror lag, which had pulled the four outputs apart (doc/notes/filter-outputs.md). Bank sizes: C1 = U(25 + code), C2 = 2U(25 + code), C3 = 4U(27 + code).

Every resistor, fixed capacitor unit and trim switch returns to agnd, an analog ground at 0.55·avdd made by a buffered res_high_po divider, filtered against supply ripple. An off branch of a bank holds its plates at hold, the nodes' DC level copied by a replica conveyor, so a code write moves no DC charge onto a node. A beta-multiplier reference with its resistor in res_high_po biases every conveyor, so the conveyors' X resistance tracks the filter resistors.

## Pins

| Pin | Level | Function |
|---|---|---|
| avdd, avss | 3.0 to 3.6 V | analog supply |
| iin | about agnd + 0.24 V | current input; the sensor draws its current from this pin |
| iout | about agnd + 0.24 V | low-pass current output; in the passband it draws from the ADC the current that the sensor draws from iin. The ADC must hold the pin between 1.0 V and avdd − 1.0 V |
| iout_bp | about agnd + 0.24 V | band-pass output s/(s² + s + 1), centred on the cutoff with Q = 1, of the same sign as iout |
| iout_br | about agnd + 0.24 V | band-reject output (s² + 1)/(s² + s + 1), a notch at the cutoff, of the same sign as iout |
| iout_hp | about agnd + 0.24 V | third-order Butterworth high-pass s³/D, of the same sign as iout |
| agnd | 0.55·avdd | analog ground, for monitoring and for the ADC input's reference |
| trim4 to trim0 | avdd CMOS | cutoff code, static in use; a higher code gives more capacitance and a lower cutoff |

The subcircuit's pin order is `avdd avss iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0`. Each output is read by its own ADC input in every bench, and an output that a system does not use is tied to agnd. `make tied` runs the low-pass rows with the other outputs tied. In its run on the present design (2026-12-25, every leaf extracted, the top-level wire loads from the macro's extraction, ac, trim, held, thd, offset, power, psrr, source and swing at the three corners) every row was met: cutoff after trim 1.05 %, shape 0.28 dB, stopband 43.0 dB, supply rejection 52.0 dB, and power 1.40 mW against 1.27 mW with the outputs read. That rise was not traced; the tied outputs' signal currents return into agnd, whose class-AB buffer is the likely place. The conveyor's input stage puts X about 0.24 V above Y (0.07 to 0.40 V over process), so the input and output pins sit that far above agnd and the capacitor nodes that far below it.

The source on iin may have 2 to 50 pF. It sits on the X port of the input buffer, whose Y senses agnd through a 5 kHz filter, so its capacitance meets only the buffer's X resistance, outside the loop. With the photodiode model's capacitance cpd set from 2 pF to 50 pF the mid-code cutoff moves by at most 0.35 %, and to 100 pF by at most 1.32 % (source bench and project row source_capacitance, sign-off run of 2026-12-25, every leaf extracted), so a part trimmed with a tester's probe keeps its cutoff with its sensor. cpd is the model's capacitance at 1.5 V of reverse bias with typical passives. On iin the diode sits at a higher reverse bias, so the capacitance there differs from cpd, and at fast_hot it is lower. agnd's reference is filtered at about 21 kHz, so that supply ripple reaches neither the source nor the node wiring (doc/notes/agnd-supply-ripple.md).

Power-up and code writes, for the ADC's designer:
- During the 20 us supply ramp iout swings to 15.6 uA at about 24 us. It is back within 0.5 uA of its settled value by 57 us and within 0.05 uA by 99 us, the last while the source's level settles behind its filter (powerup bench at typical, 10 pF source, every leaf extracted, sign-off run of 2026-12-25). The other outputs were not timed at power-up. Discard the first 120 us.
- An off branch holds its plates at hold, the nodes' DC level, so a code write moves only the signal's share of charge. The writes 16 to 12, 0 to 31 and 15 to 16 with a full-scale tone running settle within 1 % of full scale of the new response in at most 32.1 us, at slow_cold for 0 to 31 (project row code_write_settling, which reads iout only). Discard 50 us of output after a write.

## Blocks

| Block | File | Job |
|---|---|---|
| bias | cells/bias.spice | weak-inversion beta multiplier with start-up, ten 5 uA outputs |
| agnd | cells/agnd.spice | divider, 21 kHz ripple filter and class-AB unity-gain buffer, with 256 pF of direct decoupling |
| moccii | cells/moccii.spice | class-AB conveyor, translinear input, cascoded Z+, Z+ and Z- outputs; the input buffer and the hold replica |
| moccii_input, moccii_feedback, moccii_tap, moccii_lowpass | cells/moccii_*.spice | the conveyor with its Z+ copies scaled or added (3/4 and two unit copies; 4/3 feedback; 2/3 and 2/3; 4/3 and 4/3), typed out by scripts/gen_conveyors.py with the reason for each copy |
| res_50k | cells/res_50k.spice | every 50 kohm resistor: eight straight res_high_po segments in series, as drawn |
| integrator_1 to integrator_3 | cells/integrator_N.spice | conveyor, 50 kohm resistor, capacitor bank with its on and hold switches, and on nodes 1 and 2 a lead resistor; typed out by scripts/gen_integrators.py |
| hammer_pole | cells/hammer_pole.spice | the whole filter: input buffer, input conveyor, three integrators, low-pass tap, two node taps and the hold replica, with four outputs |

The benches are plain ngspice decks in benches/, with Python post-processing in benches/ and simulation/ (the ngspice runner, the whole-filter deck and the measurements). model/ holds the filter model. The photodiode model (junction diode and MIM making 10 pF unless the bench sets cpd, 100 Mohm shunt) and the ADC input (a conveyor X port on its own supply) are in benches/frontend.spice.

## Layout

Every leaf block is drawn by a short klayout.db script that reads each size from the netlists, and `make layout` builds them into build/gds/ (not committed). They share layout/devices.py (transistors, MIM units, poly resistors), layout/bank.py (a bank in common centroid inside a ring of dummy units, its plate buses and switches) and layout/conveyor.py (device rows with interdigitated groups and dummy end fingers, loop nMOS in isolated p-wells over one deep n-well).

| Block | Script | Area (um2) | In the filter's benches | Note |
|---|---|---|---|---|
| integrator_1 | layout/integrator_1.py, integrator.py | 109,395 | extracted | doc/notes/integrator_1-layout.md |
| integrator_2 | layout/integrator_2.py, integrator.py | 136,514 | extracted | doc/notes/integrator_2-layout.md |
| integrator_3 | layout/integrator_3.py, integrator.py | 230,036 | extracted | doc/notes/integrator_3-layout.md |
| moccii (twice), moccii_input, moccii_tap (twice), moccii_lowpass | layout/conveyors.py | 37,467, 42,887, 36,541, 44,035 | extracted | doc/notes/conveyors-layout.md |
| bias | layout/bias.py | 33,460 | extracted | doc/notes/bias-layout.md |
| agnd | layout/agnd.py | 200,367 | extracted | doc/notes/agnd-layout.md |
| hammer_pole (the whole filter) | layout/hammer_pole.py | 1,225,394 | the macro's own configuration | doc/notes/macro-layout.md |

The areas are the sign-off's area figures from the configurations' runs. Every leaf brings its ports to metal pins at its lower edge, so that the macro's channel meets them at one height. The leaves add up to 946,700 um2 with the four top-level res_50k. doc/plots/ holds a PNG of the macro and of each drawn block.

### The macro

layout/hammer_pole.py places the nine leaves, draws the top-level passives (the quiet-level string and its 122 um MIM, the hold replica's MIM and the four res_50k) and runs every top-level wire on fixed tracks of one channel, with no router. `make layout` builds it into build/gds/hammer_pole.gds with its LEF abstract (CLASS BLOCK, every metal obstructed but the pins) in build/lef/, and prints the area, each agnd branch's resistance and the supply straps'. The macro is 1483.7 x 825.9 um (1.2254 mm2, aspect 1.80).

![The macro](doc/plots/hammer_pole_layout.png)

- The three integrators sit in one row on top, banks the same way up. The channel runs below them, and the conveyors and bias hang below it upside down, bias at the left end and each node tap near its node. agnd sits above integrator_2, integrator_1 and integrator_3's conveyor, all lower than integrator_3's bank, and drops its lines to the channel between integrator_3 and integrator_2.
- In the channel, sum and each node run between agnd shield tracks, and agnd shields separate the trim lines, the integrators' bias currents and sum from each other. The conveyors' bias currents run under a 14 um metal 4 agnd trunk. avdd and avss are 6 um metal 5 straps over the channel's top, and no top-level metal crosses a bank.
- The top-level wiring adds 156 fF to sum and 81, 104 and 108 fF to node1 to node3 (budgets 500 and 200 fF), and every agnd branch from agnd's buffer is within 8.9 ohm at 85 C (budget 10). The area is 29.4 % over the leaves' boxes against the plan's 15 %, because agnd's row of decoupling and the tallest conveyor leave room that the leaves do not fill; signoff/pending keeps it (macro_budgets).

| Pin | Side | Layer | Position (um) |
|---|---|---|---|
| avdd | right (sensor) | met4 | y 325.4 to 331.4 |
| avss | right (sensor) | met4 | y 317.8 to 323.8 |
| iin | right (sensor) | met3 | y 316.3 |
| iout, iout_bp, iout_br, iout_hp | left (ADC) | met3 | y 294.3, 293.3, 292.3, 291.3 |
| agnd | left (ADC) | met4 | y 275.6 to 289.6 |
| trim4 to trim0 | right (sensor) | met3 | y 314.3 to 310.3, 1 um apart |

Positions are from the macro's lower left corner, and each pin reaches 1.3 um in from its edge. The LEF abstract obstructs every metal but the pins, and gives each pin's gate area (4.5 um2 on each trim bit).

signoff/hammer_pole_macro.toml signs off the whole macro: DRC in KLayout and Magic, LVS against cells/hammer_pole.spice with its leaves, the LEF abstract, and the locked row macro_cutoff_trimmed on Magic's extraction of the whole macro reduced by layout/reduce.py (every wiring capacitor kept), with the project row macro_spare_codes beside it. In its run here on 2026-12-25 the trimmed cutoff was 1.05 % at typical, 0.06 % at slow_cold and 0.18 % at fast_hot from 50 kHz (limit 3 %), with 5 spare codes at worst. The planted fault macro_trim_bit, a trim bit of integrator_3 left unconnected in layout/hammer_pole.py, failed LVS. doc/notes/macro-layout.md gives the floor plan, the wiring and the agnd branches.

Each schematic states every transistor as drawn: `w=` is one finger, `m=` and `mult=` the finger count, and ad, as, pd and ps are one finger's, so schematic and layout are one circuit (the kit's g5v0d10v5 models depend on the finger's width; doc/notes/filter-drawn-fingers.md). The layout scripts read each finger and count from the netlists.

Each drawn block has a configuration of kind analog that holds its DRC (KLayout and Magic), LVS and one row on the extracted block alone: signoff/integrator_1.toml to integrator_3.toml (bank linearity), signoff/bias.toml (start-up), signoff/agnd.toml (the buffer's phase margin, with the drawn bias) and signoff/conveyors.toml (the conveyor window on the drawn moccii). In signoff/hammer_pole.toml all nine leaves have their layout keys, so every bench that holds the whole filter simulates them as drawn: Magic's extraction (capacitance only) with its parallel fingers merged by layout/reduce.py (`make extracted`, doc/notes/reduced-extraction.md), handed to the sign-off with `extracted`. There the top level (the four 50 kohm resistors, the source buffer's quiet filter, the hold MIM and the wiring) is still the schematic, with wire loads set from the macro's extraction (`make wiring`, which prints what the top-level wiring adds to each net beyond the leaves' own extractions). The wire loads sit in benches/wire_loads.spice, outside the schematic that LVS compares with the macro, and every bench of the schematic filter connects them to its inner nets (xdut.sum and so on). The command benches leave them out when the sign-off's netlist defines hammer_pole itself, as the macro's flat extraction does, and there `benches/trim.py --no-model` skips the model's block runs. No bench net takes a drawn cell's name, so the sign-off reads no bench net as a cell (the net on the agnd pin is analog_ground in the benches).

## Model

model/ holds the filter model: the conveyor's small-signal parameters with a fitted pole for each output (conveyor.py), the whole filter solved node by node (filter.py), the tester's picker and the model's trimmed cutoff (trim.py), and the output noise (noise.py). Its parameters come from block runs that the trim and noise benches make at the same corner through the sign-off's netlist (benches/blocks.py): the five conveyor variants (moccii_feedback from its schematic, as it is drawn only inside the integrators; the other four as drawn), res_50k, the three integrators' banks as drawn, and the photodiode. The filter model gives every output, each into its own ADC input, as `Filter.response(code, freq, output)` and `Filter.gain_db(code, freq, output)` with output lp, bp, br or hp (lp when it is left out), and the band-pass centre, the notch and the high-pass cutoff as `centre_hz`, `notch` and `highpass_cutoff_hz`. The noise is carried to iout only. Nothing is typed in from an earlier run. The model works on numbers and arrays alone and imports nothing from simulation/ or benches/, which read the ngspice tables and take the model's shape error with simulation/measure.py on its gain. A test reads the model's imports to keep it so. The model holds agnd as an ideal ground, so it leaves out the agnd return path that shapes the stopband.

On the filter before the input buffer and the hold switches it read the cutoff within 0.29 % of the transistors at every code and corner and with the code held at 0 and 85 C (`make model-records`, recorded in doc/model_records.md). `make model-records` was not run again on the present filter. The noise is an estimate from .noise: each block's noise is carried to iout through the model. Before the input buffer, the whole transistor filter's .noise at typical gave 1.186 nA rms to 100 kHz against the model's 1.189 nA (doc/notes/noise-estimate.md). That comparison was not run again on the present filter.

## Results

The figures below come from the clean-clone CI run here on 2026-12-25 (`time env HOME= CI=true bash .ci/run`, every configuration side by side on eight cores, on the present design). Every whole-filter bench simulates all nine leaves from their reduced extractions (transistors as drawn, capacitance only), and the top level as the schematic with the wire loads from the macro's extraction. The sign-off's own table marks the filter's rows "met on the schematic", because the top-level res_50k resistors, and moccii_feedback in the model's block runs, are simulated from their netlists. The worst value over the corners is given, and the code is picked at 27 C at each corner's process and supply. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low). doc/datasheet.md gives every row at every corner. The rows that moved by more than a tenth of their margin when every leaf was drawn, and why, are in doc/notes/filter-drawn-leaves.md.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| cutoff after trim, distance from 50 kHz | at most 3 % | 1.05 % | typical | filter, every leaf extracted |
| the same on the whole extracted macro (signoff/hammer_pole_macro.toml) | at most 3 % | 1.05 % | typical | macro extracted |
| the same, every one of 30 mismatch samples (project row) | at most 3 % | 1.30 % | typical | filter, every leaf extracted |
| spare codes beyond the picked one | at least 2 | 5 | slow_cold | filter, every leaf extracted |
| the same (project rows spare_codes and macro_spare_codes) | at least 4 | 5 | slow_cold and fast_hot | filter, every leaf extracted, and macro extracted |
| cutoff with the 27 C code held at 0 C and 85 C | at most 8 % | 3.22 % | slow_cold, 85 C | filter, every leaf extracted |
| the same against the stretch, met at the three sign-off corners and failing at 85 C with typical transistors at 3.6 V | at most 4 % (stretch) | 3.22 % | slow_cold, 85 C | filter, every leaf extracted |
| attenuation at 150 kHz, code held | at least 26 dB | 28.0 dB | slow_cold | filter, every leaf extracted |
| least attenuation 150 kHz to 100 MHz, code held at 0 and 85 C (project row) | at least 26 dB | 27.9 dB | typical, 0 C | filter, every leaf extracted |
| least attenuation 300 kHz to 100 MHz, mid-code (project row) | at least 40 dB | 42.0 dB | fast_hot | filter, every leaf extracted |
| DC current gain | within 1 dB | -0.017 dB | fast_hot | filter, every leaf extracted |
| distance from a third-order Butterworth, 0.1 to 3 fc | at most 1 dB | 0.29 dB | slow_cold | filter, every leaf extracted |
| the same, every one of 30 mismatch samples (project row) | at most 1 dB | 0.43 dB | typical | filter, every leaf extracted |
| THD, 10 kHz, 2 uA peak | at most -40 dB | -68.4 dB | typical | filter, every leaf extracted |
| output offset current, sigma of 30 mismatch samples | at most 0.3 uA | 0.119 uA | typical | filter, every leaf extracted |
| power from avdd, full-scale tone | at most 2 mW | 1.27 mW | typical | filter, every leaf extracted |
| reference settled after the supply ramp | at most 100 us | 10.1 us | slow_cold | filter, every leaf extracted |
| agnd buffer phase margin in the whole filter | at least 60 deg | 90.7 deg | fast_hot | filter, every leaf extracted |
| the same with 2 pF and 60 pF on iin (project row) | at least 60 deg | 90.7 deg | fast_hot, 60 pF | filter, every leaf extracted |
| operating point at every one of the 32 codes (project row) | no failure | 0 failures | every corner | filter, every leaf extracted |
| settling after a code write, 16 to 12, 0 to 31 and 15 to 16 (project row) | at most 50 us | 32.1 us | slow_cold, 0 to 31 | filter, every leaf extracted |
| cutoff shift at mid-code from 2 pF to 50 pF of the photodiode model's cpd, its capacitance at 1.5 V of reverse bias, lower on iin at fast_hot (project row) | at most 1 % | 0.35 % | slow_cold | filter, every leaf extracted |
| supply rejection, 10 Hz to 50 kHz (project row) | at least 50 dB | 52.2 dB | fast_hot | filter, every leaf extracted |
| capacitor-node swing, 2 uA at 45 kHz (project row) | at most 150 mV | 139.4 mV | slow_cold | filter, every leaf extracted |
| distortion at that tone (project row) | at most -40 dB | -59.8 dB | slow_cold | filter, every leaf extracted |
| X ports' distance from agnd at DC (project row) | at most 20 mV | 0.31 mV | fast_hot | filter, every leaf extracted |
| band-pass centre at the picked code, from 50 kHz (project row) | at most 3 % | 2.03 % | typical | filter, every leaf extracted |
| band-pass peak gain (project row) | within 1 dB | 0.14 dB | slow_cold | filter, every leaf extracted |
| band-pass Q, from 1 (project row) | at most 10 % | 1.9 % | slow_cold | filter, every leaf extracted |
| notch at the picked code, from 50 kHz (project row) | at most 3 % | 1.05 % | fast_hot | filter, every leaf extracted |
| notch depth (project row) | at least 30 dB | 56.1 dB | slow_cold | filter, every leaf extracted |
| the same, every one of 30 mismatch samples (project row) | at least 25 dB | 36.9 dB | typical | filter, every leaf extracted |
| band-reject gain at 100 Hz and at 500 kHz (project rows) | within 1 dB | -0.60 dB | slow_cold, 500 kHz | filter, every leaf extracted |
| high-pass -3 dB frequency, from 50 kHz (project row) | at most 3 % | 0.77 % | typical | filter, every leaf extracted |
| high-pass gain at 500 kHz (project row) | within 1 dB | -0.68 dB | slow_cold | filter, every leaf extracted |
| THD of iout_bp at 50 kHz and of iout_hp at 200 kHz, 2 uA peak (project rows) | at most -40 dB | -56.0 and -43.2 dB | slow_cold | filter, every leaf extracted |
| offset of iout_bp, iout_br and iout_hp, sigma of 30 samples (project rows) | at most 0.3 uA | 0.050, 0.119 and 0.033 uA | typical | filter, every leaf extracted |
| DC of iout_bp, iout_br and iout_hp with no input, no mismatch (project rows) | within 0.1 uA | -0.0035, -0.020 and -0.0014 uA | slow_cold, fast_hot, typical | filter, every leaf extracted |
| bank linearity of each extracted integrator (signoff/integrator_N.toml) | at most 0.5 steps | 0.29 steps | fast_hot, integrator_2 | each integrator extracted, alone |
| model against transistors: trimmed cutoff, band-pass centre, notch | at most 2 % | 0.53, 0.21 and 0.15 % | slow_cold | model from block runs, against the filter |
| the model's own shape error at mid-code (project row) | at most 1 dB | 0.31 dB | slow_cold | model, from block runs |
| dynamic range, model from .noise (stretch) | at least 60 dB | 60.12 dB | fast_hot (61.3 dB at typical) | model, from block .noise runs |

All seven planted faults were caught in that run: five in the filter's configuration (bank_branch, feedback_mirror twice, tap_copy and no_startup), layout_unit in integrator_1's, and macro_trim_bit, which failed the macro's LVS. The offset sigma over 300 mismatch samples at typical was 0.112 uA (`make offset-300`, every leaf extracted, top-level wire loads from the macro's extraction, 2026-12-25), and 0.058, 0.119 and 0.038 uA on iout_bp, iout_br and iout_hp; the conveyor output offsets read 35.8, 44.5 and 27.0 nA against 75, 100 and 56. `make crossings` (2026-12-25, with the macro's wire loads, no mismatch samples) met every row that its benches carry; the nearest were spare_codes 4 and stopband 40.5 dB at ss_low_passives, supply rejection 50.7 dB and the model's band-pass centre 1.79 % at sf (doc/crossings.md). `make tied` met every low-pass row with the macro's wire loads too (Pins, above). The plan budgets still missed are listed in signoff/pending, which CI prints.

CI took 12 min 0 s and 74.5 CPU-minutes (71.8 user, 2.7 sys), within the 25 minutes and 150 CPU-minutes that the project allows. It printed 538 pytest passed and SIGNOFF PASS for all eight configurations. A second clean-clone run, after changes to documents and plots only, took 12 min 50 s and 80.9 CPU-minutes with the same verdicts. Each configuration's time in that run, all eight side by side (wall time, and the user plus sys CPU time of its processes):

| Configuration | Wall (s) | CPU (min) |
|---|---|---|
| signoff/hammer_pole.toml (57 rows in 515 s, 5 planted faults in 139 s) | 654 | 60.8 |
| signoff/hammer_pole_macro.toml (DRC, LVS, LEF, 3 rows, 1 planted fault) | 147 | 3.2 |
| signoff/integrator_1.toml | 117 | 2.0 |
| signoff/integrator_2.toml | 107 | 1.9 |
| signoff/integrator_3.toml | 111 | 2.1 |
| signoff/conveyors.toml | 73 | 1.5 |
| signoff/bias.toml | 59 | 1.0 |
| signoff/agnd.toml | 26 | 0.4 |

## Set-up

The EDA tools come with the build machine: ngspice, `signoff`, KLayout with its Python module (PYTHON_EXE, /opt/eda/bin/python3 by default), Magic and Netgen. The Python packages are pinned in requirements.txt, and `make setup` installs them with pip into the python3 on the path. Every target that runs the project's Python depends on that step, so on a fresh machine these two commands do the whole set-up:

```
make sim     # the main benches of the whole filter at typical
make test    # pytest, then the whole sign-off
```

On this machine python3 is pyenv's 3.11, and the install works as root and with an empty HOME, because pip keeps no cache. pip refuses to install into an externally managed Python such as Debian's /usr/bin/python3. Where that is the python3 on the path, activate a virtualenv first, so that the benches' python3 is the one that holds the packages.

`make sim` builds the generated netlists, every layout and its reduced extraction, runs the ac, trim, thd, power, offset and noise benches at typical with no mismatch samples, and ends with their figures, one `bench.name = value` a line (also in build/sim/figures.txt). On a fresh checkout here it took 4 min 48 s and 4.8 CPU-minutes, the layouts and extractions included, with every leaf drawn. `make sim BENCH=ac CORNER=slow_cold` runs one bench at one corner, and SAMPLES=300 adds that many mismatch samples.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason. The configurations are signoff/hammer_pole.toml (kind models, every row of the filter simulated from transistors), signoff/hammer_pole_macro.toml (kind analog, the whole drawn macro and its trimmed cutoff), one of kind analog for each drawn block (signoff/integrator_1.toml to integrator_3.toml, bias.toml, agnd.toml) and signoff/conveyors.toml for the four drawn top-level conveyors. All but conveyors.toml include the specification's locked limits, copied unchanged as signoff/NAME.limits.toml. `make signoff` runs them side by side and prints each one's log in turn.

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages of requirements.txt (every target below that runs Python does it first) |
| `make signoff` | the whole sign-off: every bench at every corner, the mismatch run and the planted faults |
| `make test` | the tests: pytest on the measurement code, the trim picker and the generated netlists, then the whole sign-off |
| `make sim` | the main benches of the whole filter at typical, then their figures |
| `make sim BENCH=ac CORNER=typical` | one bench at one corner, while designing |
| `make layout` | draws every leaf and the macro into build/gds/, with the macro's LEF in build/lef/ (the sign-off runs it first) |
| `make wiring` | the capacitance that the macro's top-level wiring adds to each net, against the plan's budgets |
| `make extracted` | Magic's netlist of every drawn block in build/extracted/ and the same with parallel fingers merged in build/reduced/ (doc/notes/reduced-extraction.md) |
| `make crossings` | the shortest benches at the crossings of the ranges, without mismatch samples (outside CI), logged in build/crossings.log |
| `make tied` | the low-pass rows with the other outputs tied to agnd (outside CI), logged in build/tied.log |
| `make offset-300` | the offset and the conveyor output offsets over 300 mismatch samples (outside CI), logged in build/offset-300.log |
| `make model-records` | the model against the transistors over all 32 codes at three corners and three temperatures (outside CI) |
| `make datasheet` | doc/datasheet.md and its plots, from the last sign-off run |

CI runs `.ci/run`, which installs make and patch where they are missing, checks that the EDA tools are there, runs `make setup` and then `make test`, and ends by printing signoff/pending.

## Documents

- doc/datasheet.md: the datasheet, generated by scripts/datasheet.py from the sign-off's results (`make datasheet`), with its plots in doc/plots/ from scripts/plots.py.
- doc/design_review.rst: the review of the plan, each finding with the test or run that covers it.
- doc/model_records.md: the model against the transistors over all codes, corners and temperatures.
- doc/crossings.md: the crossings of the ranges and what they gave.
- doc/notes/: design failures met on the way, each with its cause and fix.
