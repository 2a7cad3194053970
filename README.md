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

RESULTS_TABLE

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
