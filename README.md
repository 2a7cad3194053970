# hammer-pole

hammer-pole is a current-in, current-out third-order Butterworth low-pass for SKY130, placed between a photodiode (or another current-output sensor) and the ADC of a sensor chip. It cuts off at 50 kHz, takes 2 uA peak at full scale and runs from one 3.0 to 3.6 V analog supply. A 5-bit code on pins trims the cutoff to within 3 % at 27 C.

The filter is the follow-the-leader structure of the multiple-output second-generation current conveyor (MOCCII) universal filter of "Systematic Design of Universal Current Mode Filter" (Wang Cui, sections 2 and 3): eight conveyors, grounded 50 kohm res_high_po resistors and grounded MIM capacitors, with integrator time constants in the ratio 0.5 : 1 : 2 from s³ + 2s² + 2s + 1. Published designs of this kind set the cutoff by the absolute R·C product and treat the conveyor as ideal. Here every capacitor is a binary-weighted MIM bank with 28 fixed units and 31 switched ones, and one shared code drives all three banks, so the cutoff is trimmed while Q stays a ratio.

```
              +------------------------ feedback Z+ copies ------------------------+
              |                     |                         |                    |
 iin --->(input conveyor)--> node 1 --[integrator_1]--> node 2 --[integrator_2]--> node 3 --[integrator_3]
             Y = agnd         C1 = U(28+code)           C2 = 2U(28+code)          C3 = 4U(28+code)
                                                                                    |
                                                                          [low-pass tap] ---> iout
```

Every resistor, fixed capacitor unit and trim switch returns to agnd, an analog ground at 0.55·avdd made by a buffered res_high_po divider. A beta-multiplier reference with its resistor in res_high_po biases every conveyor, so the conveyors' X resistance tracks the filter resistors.

## Pins

| Pin | Level | Function |
|---|---|---|
| avdd, avss | 3.0 to 3.6 V | analog supply |
| iin | about agnd + 0.24 V | current input; the sensor draws its current from this pin |
| iout | about agnd + 0.24 V | filtered current output into the ADC, which must hold the pin between 1.0 V and avdd − 1.0 V |
| agnd | 0.55·avdd | analog ground, for monitoring and for the ADC input's reference |
| trim4 to trim0 | avdd CMOS | cutoff code, static in use; a higher code gives more capacitance and a lower cutoff |

The conveyor's input stage puts X about 0.24 V above Y (0.07 to 0.40 V over process), so the input and output pins sit that far above agnd and the capacitor nodes that far below it.

The source on iin may have up to 20 pF. Its capacitance reaches agnd through the input conveyor and the loop as a negative load, and the agnd buffer keeps 60 degrees of phase margin at fast_hot with 20 pF (68.8 degrees with 15 pF, 77.2 degrees with the 10 pF photodiode model). These figures come from benches/agnd.sp on the schematic with capacitance added to the photodiode model, run once outside CI.

## Blocks

| Block | File | Job |
|---|---|---|
| bias | cells/bias.spice | weak-inversion beta multiplier with start-up, nine 5 uA outputs |
| agnd | cells/agnd.spice | divider and class-AB unity-gain buffer, with its decoupling |
| moccii | cells/moccii.spice | class-AB conveyor, translinear input, cascoded Z+, Z+ and Z- outputs |
| integrator_1 to integrator_3 | cells/integrator_N.spice | conveyor, 50 kohm resistor, capacitor bank and changeover switches; typed out by scripts/gen_integrators.py |
| hammer_pole | cells/hammer_pole.spice | the whole filter |

The benches are plain ngspice decks in benches/, with Python post-processing in benches/ and model/. The photodiode model (junction diode and MIM making 10 pF, 100 Mohm shunt) and the ADC input (a conveyor X port on its own supply) are in benches/frontend.spice.

## Results

Every figure below comes from one run of the whole sign-off (`make signoff`, that is `signoff run signoff/hammer_pole.toml`) on the schematic: transistors, kit resistors and capacitors, junction areas and estimated wire loads, with no layout extracted. The worst value over the corners is given, and the code is picked at 27 C at each corner's process and supply. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low).

| Figure | Limit | Worst | Where |
|---|---|---|---|
| cutoff after trim, distance from 50 kHz | at most 3 % | 0.76 % | slow_cold |
| spare codes beyond the picked one | at least 2 | 3 | fast_hot |
| cutoff with the 27 C code held at 0 C and 85 C | at most 8 % (stretch 4 %) | 3.98 % | fast_hot, 85 C |
| attenuation at 150 kHz, code held | at least 26 dB | 28.2 dB | slow_cold |
| DC current gain | within 1 dB | -0.001 dB | every corner |
| distance from a third-order Butterworth, 0.1 to 3 fc | at most 1 dB | 0.20 dB | fast_hot |
| THD, 10 kHz, 2 uA peak | at most -40 dB | -70.3 dB | slow_cold |
| output offset current, sigma of 30 mismatch samples | at most 0.3 uA | 0.165 uA | typical |
| power from avdd, full-scale tone | at most 2 mW | 1.27 mW | typical |
| gain at 10 kHz from a supply ramp | within 1 dB | 0.004 dB | typical |
| reference settled after the supply ramp | at most 100 us | 10.2 us | slow_cold |
| agnd buffer phase margin in the whole filter | at least 60 deg | 77.2 deg | fast_hot |
| capacitor-node swing, 2 uA at 45 kHz | at most 150 mV | 137.7 mV | slow_cold |
| model against transistors | at most 2 % | not measured | the model is not built yet |
| dynamic range (stretch, model) | at least 60 dB | not measured | the model is not built yet |

Above a notch near 0.5 MHz the response rises again, to about -45 dB at 1 MHz at all three corners (ac bench, mid-code). No row bounds the stopband beyond 150 kHz yet, and the path has not been traced.

The mid-code cutoff is 37.3 kHz at slow_cold, 47.9 kHz at typical and 63.5 kHz at fast_hot, and the picked codes are 5, 14 and 28. The crossings of the ranges (doc/crossings.md) were run once outside CI. What is not built yet (the model, the layout of integrator_1, three planted faults, the datasheet) is listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason. The configuration is signoff/hammer_pole.toml (kind models, every row simulated from transistors), which includes the specification's locked limits in signoff/hammer_pole.limits.toml.

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off: every bench at every corner, the mismatch run and the planted faults |
| `make test` | the tests: pytest on the measurement code, the trim picker and the generated netlists, then the whole sign-off |
| `make sim BENCH=ac CORNER=typical` | one bench at one corner, while designing |
| `make crossings` | the shortest benches at the crossings of the ranges (outside CI), logged in build/crossings.log |

CI runs `.ci/run`, which installs what the project uses and then runs `make test`.

## Documents

- doc/design_review.rst: the review of the plan, each finding with the test or run that covers it.
- doc/crossings.md: the crossings of the ranges and what they gave.
- doc/notes/: design failures met on the way, each with its cause and fix.
