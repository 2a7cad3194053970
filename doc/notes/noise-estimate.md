# Output noise and dynamic range from the model

The dynamic range is the rms of a 2 uA-peak sine (1.414 uA) against the output noise integrated from 1 Hz to 100 kHz. The noise bench measures each noise source with .noise on its own block at the run's corner, injects it as a current into a node of the filter model, carries it to iout with the model's injection gain and sums the terms in power. The code is the tester's, picked from the transistors' mid-code cutoff at 27 C, and the model is built from its block runs at the same corner.

## Sources

| Source | Block run | Injected into |
|---|---|---|
| input conveyor, 3/4 Z+ | moccii_input, Y at agnd, X on the photodiode alone, zp1 at the capacitor-node level | node1 |
| integrator_1 and integrator_2 conveyors | moccii_feedback, Y set so that X sits at agnd, X into a noiseless resistor of res_50k's value, zp1 at the node level, zp2 at the iin level | the next node and iin, correlated |
| integrator_3 conveyor | the same run, zp2 | iin |
| low-pass tap | the same run, zp2 | iout |
| 50 kohm resistors of the integrators and the low-pass tap | res_50k with both ends held at agnd | each X node |
| bank switches that are on | 4kT/R_on, with R_on from an operating point at 1 mV and the gate at avdd | the capacitor node, through the branch capacitance |
| agnd | the agnd block's output voltage | −sC·v into iin (photodiode and wiring), node1 to node3 (wiring) and iout (wiring and the low-pass tap's output) |

The two Z+ outputs of a feedback conveyor carry much of the same noise, because both mirror the same input devices. The bench runs zp1, zp2 and their sum, derives the cross-spectrum from the three, and splits the pair into a common part and an own part. At typical their coherence is 0.57 to 0.76.

We checked the following before relying on the block runs:
- res_high_po makes thermal noise in .noise. res_50k reads 0.5758 pA/rtHz at typical, the same as 4kT/R.
- A fully-on nfet_g5v0d10v5 (w=2.4, l=0.5, no drain voltage) reads 1.69 pA/rtHz, where 4kT/R_on with its 4.37 kohm gives 1.95 pA/rtHz. The model therefore computes the switches' noise from R_on.
- KLU has no .noise, so each noise run goes back to Sparse (`option sparse` before `noise`).
- Feeding a conveyor from the bias block in place of an ideal 5 uA changes its Z+ noise by under 0.1 % at typical. The bias block's noise is kept in each conveyor run, and its correlation between conveyors is ignored.
- The agnd block reads 73.0 nV/rtHz at 1 kHz in this run, as in the agnd block bench.

The sensor's own noise (its shunt is opened in the block run) and the ADC's noise are not counted. The noise currents that the Z- outputs, the taps and integrator_3's Z+ put into agnd, and the conveyors' and plates' capacitances to the supplies in the agnd path, are left out as well.

## Results

The present sign-off (CI on a clean clone, 2026-12-25, every leaf simulated from its reduced extraction, the block runs of the model through the same netlists) read 1.2197 nA rms and 61.29 dB at typical (code 13), 1.0975 nA and 62.20 dB at slow_cold (code 5), and 1.3947 nA and 60.12 dB at fast_hot (code 26). The table below is the earlier run that the rest of this note discusses.

`signoff sim signoff/hammer_pole.toml noise --corner CORNER`, integrator_1 extracted, the other blocks as schematics. The group columns are each group's own rms at the output (nA).

| Corner | Code | Output noise (nA rms) | Dynamic range (dB) | Conveyors | Resistors | Switches | agnd |
|---|---|---|---|---|---|---|---|
| typical | 13 | 1.1886 | 61.510 | 1.151 | 0.296 | 0.016 | 0.024 |
| slow_cold | 4 | 1.0794 | 62.346 | 1.045 | 0.267 | 0.016 | 0.028 |
| fast_hot | 26 | 1.3552 | 60.370 | 1.311 | 0.341 | 0.018 | 0.020 |

The largest terms are the same at every corner (the bench prints the three largest):

| Term | typical (nA) | slow_cold (nA) | fast_hot (nA) |
|---|---|---|---|
| low-pass tap's 4/3 output into iout | 0.664 | 0.600 | 0.763 |
| integrator_3's 4/3 feedback into iin | 0.537 | 0.485 | 0.616 |
| own part of integrator_1's feedback into iin | 0.380 | 0.347 | 0.429 |

The low-pass tap's output reaches iout at every frequency, and the feedback outputs pass the whole passband, so white noise dominates. These figures are for the conveyor with 4.25 uA of quiescent current and 14/17 n mirrors; the first figures, with 5 uA and 20/12, are in the note on the dynamic range.

## Whole filter against the model

At typical and code 13, ngspice runs .noise on the whole transistor filter (integrator_1 extracted, with the bias and agnd blocks and every tap). The photodiode's shunt is opened, and the ADC is replaced by a noiseless X port: a voltage source from iout to a copy of agnd, set to the pin level, whose current a CCVS senses. The kit's bank switches stay in this run and read low, but the model puts them at 0.016 nA, too small to show in the total.

| | Output noise (nA rms) | Dynamic range (dB) |
|---|---|---|
| whole filter, .noise | 1.1860 | 61.528 |
| model | 1.1886 | 61.510 |

The two densities agree within 0.4 % from 1 Hz to 100 kHz (139 pA/rtHz at 1 Hz, 4.38 pA/rtHz at 10 kHz, 2.04 pA/rtHz at 100 kHz, whole filter). The comparison was run once, at typical only, after the last change of the conveyor:

```
signoff sim signoff/hammer_pole.toml noise --corner typical
D=build/signoff/hammer_pole.sim.noise/spec/noise/typical
SIGNOFF_HEADER=$D/header.spice SIGNOFF_NETLIST=$D/cells.spice SIGNOFF_DIR=$D/filter SIGNOFF_TEMP=27 \
    python3 benches/noise_filter.py --code 13
```
