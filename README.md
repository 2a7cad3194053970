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

The source on iin may have 2 to 50 pF. Its capacitance reaches agnd through the input conveyor and the loop as a negative load, which the 256 pF directly on agnd outweighs. The agnd buffer keeps 77 to 95 degrees of phase margin with 2 pF and with 60 pF on the photodiode model at every corner (agnd bench, project row agnd_stability_source). 60 pF is the model's nominal value, which is at least 50 pF at the low-capacitance corner.

Power-up and code writes, for the ADC's designer:
- During the 20 us supply ramp iout swings to 9.4 uA, between four and five times full scale, at about 17 us. It is back under 0.5 uA by 40 us and under 0.05 uA by 52 us (powerup bench at typical, integrator_1 extracted). Discard the first 60 us.
- A code write moves charge onto the capacitor nodes, because they sit 0.23 V below agnd and a switched branch changes over between node and agnd. Writing code 16 to 12 with a full-scale tone running, the output error peaks near 2.4 uA and the output settles within 1 % of full scale of its new response in at most 40.2 us (project row code_write_settling). Discard 50 us of output after a write.

## Blocks

| Block | File | Job |
|---|---|---|
| bias | cells/bias.spice | weak-inversion beta multiplier with start-up, nine 5 uA outputs |
| agnd | cells/agnd.spice | divider and class-AB unity-gain buffer, with 256 pF of direct decoupling |
| moccii | cells/moccii.spice | class-AB conveyor, translinear input, cascoded Z+, Z+ and Z- outputs |
| res_50k | cells/res_50k.spice | every 50 kohm resistor: eight straight res_high_po segments in series, as drawn |
| integrator_1 to integrator_3 | cells/integrator_N.spice | conveyor, 50 kohm resistor, capacitor bank and changeover switches; typed out by scripts/gen_integrators.py |
| hammer_pole | cells/hammer_pole.spice | the whole filter |

The benches are plain ngspice decks in benches/, with Python post-processing in benches/ and simulation/ (the ngspice runner, the whole-filter deck and the measurements). model/ holds the filter model. The photodiode model (junction diode and MIM making 10 pF unless the bench sets cpd, 100 Mohm shunt) and the ADC input (a conveyor X port on its own supply) are in benches/frontend.spice.

## Layout

integrator_1 is drawn by layout/integrator_1.py, a klayout.db script that reads every size from the netlists, and built by `make layout` into build/gds/integrator_1.gds (not committed). Its 59 bank units and 5 dummies fill an 8 × 8 array in a ring of dummy units, each bit in common centroid. The conveyor's mirror groups are interdigitated with dummy end fingers, its loop nMOS sit in isolated p-wells over one deep n-well, and the resistor is eight straight segments with dummy strips. Its area is 109,395 um2 (the sign-off's area figure, from `signoff run signoff/integrator_1.toml --only drc,lvs,pex` after the pMOS cascode row was redrawn in 29 fingers). doc/plots/integrator_1_layout.png shows it, and doc/notes/integrator_1-layout.md says what was matched and how.

signoff/integrator_1.toml (kind analog) holds its DRC (KLayout and Magic), LVS and the bank's linearity on the extracted block alone. In signoff/hammer_pole.toml integrator_1 has its layout key, so every bench that holds the whole filter simulates integrator_1 as extracted from this layout (capacitance only), with the other blocks as schematics.

## Model

model/ holds the filter model: the conveyor's small-signal parameters with a fitted pole for each output (conveyor.py), the whole filter solved node by node (filter.py), the tester's picker and the model's trimmed cutoff (trim.py), and the output noise (noise.py). Its parameters come from block runs that the trim and noise benches make at the same corner through the sign-off's netlist (benches/blocks.py): the three conveyor variants, res_50k, the three banks with integrator_1 extracted, and the photodiode. Nothing is typed in from an earlier run. The model holds agnd as an ideal ground, so it leaves out the agnd return path that shapes the stopband.

Against the transistors it reads the cutoff within 0.29 % at every code and corner and with the code held at 0 and 85 C (`make model-records`, recorded in doc/model_records.md). The noise is an estimate from .noise: each block's noise is carried to iout through the model. At typical the whole transistor filter's .noise gave 1.186 nA rms to 100 kHz against the model's 1.189 nA (doc/notes/noise-estimate.md).

## Results

The figures below come from one run of the whole sign-off (`make signoff`). That run came before integrator_1's pMOS cascode row was redrawn (note "Operating point of the whole filter at code 31"), which changed no schematic netlist and has not been through the whole sign-off yet. Every whole-filter bench simulates integrator_1 extracted and the other blocks as schematics: transistors, kit resistors and capacitors, junction areas and wire loads estimated from the drawn integrator_1. The sign-off's table marks most rows "met on the schematic", because their benches hold blocks that have no layout, but every one of them runs the extracted integrator_1. The worst value over the corners is given, and the code is picked at 27 C at each corner's process and supply. Corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high) and fast_hot (ff, 3.6 V, 85 C, low).

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| cutoff after trim, distance from 50 kHz | at most 3 % | 0.82 % | slow_cold | filter, integrator_1 extracted |
| the same, every one of 30 mismatch samples (project row) | at most 3 % | 1.26 % | typical | filter, integrator_1 extracted |
| spare codes beyond the picked one | at least 2 | 4 | slow_cold | filter, integrator_1 extracted |
| cutoff with the 27 C code held at 0 C and 85 C | at most 8 % (stretch 4 %) | 2.90 % | typical, 85 C | filter, integrator_1 extracted |
| attenuation at 150 kHz, code held | at least 26 dB | 28.4 dB | slow_cold | filter, integrator_1 extracted |
| least attenuation 150 kHz to 100 MHz, code held at 0 and 85 C (project row) | at least 26 dB | 28.4 dB | slow_cold, 0 C | filter, integrator_1 extracted |
| least attenuation 300 kHz to 100 MHz, mid-code (project row) | at least 40 dB | 44.0 dB | fast_hot | filter, integrator_1 extracted |
| DC current gain | within 1 dB | -0.002 dB | typical | filter, integrator_1 extracted |
| distance from a third-order Butterworth, 0.1 to 3 fc | at most 1 dB | 0.39 dB | fast_hot | filter, integrator_1 extracted |
| the same, every one of 30 mismatch samples (project row) | at most 1 dB | 0.50 dB | typical | filter, integrator_1 extracted |
| THD, 10 kHz, 2 uA peak | at most -40 dB | -68.0 dB | slow_cold | filter, integrator_1 extracted |
| output offset current, sigma of 30 mismatch samples | at most 0.3 uA | 0.103 uA | typical | filter, integrator_1 extracted |
| power from avdd, full-scale tone | at most 2 mW | 1.17 mW | typical | filter, integrator_1 extracted |
| gain at 10 kHz from a supply ramp | within 1 dB | -0.004 dB | typical | filter, integrator_1 extracted |
| reference settled after the supply ramp | at most 100 us | 10.2 us | slow_cold | filter, integrator_1 extracted |
| agnd buffer phase margin in the whole filter | at least 60 deg | 93.7 deg | fast_hot | filter, integrator_1 extracted |
| the same with 2 pF and 60 pF on iin (project row) | at least 60 deg | 77.0 deg | fast_hot, 60 pF | filter, integrator_1 extracted |
| settling after a code write (project row) | at most 50 us | 40.2 us | slow_cold | filter, integrator_1 extracted |
| capacitor-node swing, 2 uA at 45 kHz (project row) | at most 150 mV | 145.5 mV | slow_cold | filter, integrator_1 extracted |
| bank linearity of the extracted integrator_1 (signoff/integrator_1.toml) | at most 0.5 steps | 0.24 steps | fast_hot | integrator_1 extracted, alone |
| model against transistors, trimmed cutoff at the same code | at most 2 % | 0.24 % | slow_cold | model from block runs, against the filter with integrator_1 extracted |
| the model's own shape error at mid-code (project row) | at most 1 dB | 0.20 dB | slow_cold | model, from block runs |
| dynamic range, model from .noise (stretch) | at least 60 dB | 60.4 dB | fast_hot (61.5 dB at typical) | model, from block .noise runs |

The offset sigma over 300 mismatch samples is 0.105 uA at typical (`make offset-300`, integrator_1 extracted), against 0.103 uA from the sign-off's 30-sample draw. The first cut read near 0.22 uA over other draws; doc/notes/moccii-offset.md traces the terms.

The whole filter's operating point is found at all 32 codes at every corner, by dynamic gmin stepping except codes 23 and 31 at slow_cold (op_codes bench, project row op_every_code, `signoff sim` at each corner after the redraw, integrator_1 extracted).

The mid-code cutoff is 36.2 kHz at slow_cold, 46.6 kHz at typical and 62.0 kHz at fast_hot, and the picked codes are 4, 13 and 26. The crossings of the ranges (doc/crossings.md) were run once outside CI. Both stretch rows are met. The plan budgets still missed are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason. The configurations are signoff/hammer_pole.toml (kind models, every row simulated from transistors) and signoff/integrator_1.toml (kind analog, the drawn integrator). Each includes the specification's locked limits, copied unchanged as signoff/hammer_pole.limits.toml and signoff/integrator_1.limits.toml.

| Command | What it does |
|---|---|
| `make signoff` | the whole sign-off: every bench at every corner, the mismatch run and the planted faults |
| `make test` | the tests: pytest on the measurement code, the trim picker and the generated netlists, then the whole sign-off |
| `make sim BENCH=ac CORNER=typical` | one bench at one corner, while designing |
| `make layout` | draws integrator_1 into build/gds/integrator_1.gds (the sign-off runs it first) |
| `make crossings` | the shortest benches at the crossings of the ranges (outside CI), logged in build/crossings.log |
| `make offset-300` | the offset and the conveyor output offsets over 300 mismatch samples (outside CI), logged in build/offset-300.log |
| `make model-records` | the model against the transistors over all 32 codes at three corners and three temperatures (outside CI) |
| `make datasheet` | doc/datasheet.md and its plots, from the last sign-off run |

CI runs `.ci/run`, which installs what the project uses and then runs `make test`.

## Documents

- doc/datasheet.md: the datasheet, generated by scripts/datasheet.py from the sign-off's results (`make datasheet`), with its plots in doc/plots/ from scripts/plots.py.
- doc/design_review.rst: the review of the plan, each finding with the test or run that covers it.
- doc/model_records.md: the model against the transistors over all codes, corners and temperatures.
- doc/crossings.md: the crossings of the ranges and what they gave.
- doc/notes/: design failures met on the way, each with its cause and fix.
