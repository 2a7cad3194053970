# Filter model against the transistors

The filter model (model/) solves the small-signal circuit of the whole filter node by node. Its parameters come from block runs at the corner and temperature of the run, made by benches/blocks.py through the sign-off's header and netlist:

| Block run | What the model takes from it |
|---|---|
| moccii_feedback, moccii_input, moccii | β, R_x, each Z+ output's DC current gain and pole (fitted from 10 kHz to 1 MHz), output admittance, Y admittance |
| res_50k | the resistors outside the integrators |
| integrator_1 (extracted), integrator_2, integrator_3 | each node's capacitance and series loss at 50 kHz at every code, and the X load (resistor and X capacitance) |
| photodiode at the iin level | capacitance and shunt conductance at iin |

The wire loads of the top cell (cwire_*) are read from cells/hammer_pole.spice. No figure is carried over from an earlier run.

We compare the cutoff of the transistors' whole-filter ac run with the model's, both read by the same measurement on the transistors' frequency points (50 a decade). The model's own cutoff, found exactly, lies 0.04 to 0.08 % above the one read on these points, so that interpolation is kept out of the comparison.

## How the records were made

```
make model-records
```

It runs `signoff sim benches/model_records.toml model_records --corner CORNER --at temp=0,27,85` at typical, slow_cold and fast_hot, with integrator_1 extracted and nominal devices (the bench has no mismatch rows), and benches/model_records_table.py writes the tables below from the runs' logs. The tables are generated and copied here unchanged. The run took 11.5 minutes on two cores.

At 27 C every code is compared. At 0 and 85 C the code is the one that the tester picks at 27 C from the transistors' mid-code cutoff, held, as in the held bench.

## Results

Error is model against transistors, in %. The locked row model_agreement allows 2 % at the picked code.

| code | typical transistors (kHz) | model (kHz) | error (%) | slow_cold transistors (kHz) | model (kHz) | error (%) | fast_hot transistors (kHz) | model (kHz) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 74.367 | 74.302 | -0.088 | 58.272 | 58.202 | -0.120 | 98.562 | 98.520 | -0.043 |
| 1 | 71.750 | 71.682 | -0.095 | 56.160 | 56.088 | -0.129 | 95.112 | 95.066 | -0.049 |
| 2 | 69.273 | 69.212 | -0.089 | 54.120 | 54.046 | -0.137 | 91.797 | 91.753 | -0.048 |
| 3 | 66.931 | 66.867 | -0.095 | 52.326 | 52.250 | -0.145 | 88.704 | 88.657 | -0.053 |
| 4 | 64.751 | 64.686 | -0.100 | 50.525 | 50.459 | -0.130 | 85.862 | 85.813 | -0.057 |
| 5 | 62.787 | 62.719 | -0.107 | 48.940 | 48.873 | -0.136 | 83.263 | 83.218 | -0.055 |
| 6 | 60.845 | 60.785 | -0.099 | 47.408 | 47.340 | -0.142 | 80.662 | 80.614 | -0.059 |
| 7 | 59.053 | 58.991 | -0.105 | 46.024 | 45.964 | -0.130 | 78.299 | 78.249 | -0.064 |
| 8 | 57.449 | 57.385 | -0.111 | 44.708 | 44.647 | -0.137 | 76.160 | 76.115 | -0.059 |
| 9 | 55.836 | 55.778 | -0.103 | 43.503 | 43.440 | -0.144 | 74.019 | 73.972 | -0.064 |
| 10 | 54.345 | 54.285 | -0.109 | 42.288 | 42.233 | -0.131 | 72.074 | 72.025 | -0.069 |
| 11 | 52.924 | 52.870 | -0.102 | 41.183 | 41.126 | -0.139 | 70.147 | 70.102 | -0.064 |
| 12 | 51.563 | 51.508 | -0.107 | 40.109 | 40.058 | -0.127 | 68.376 | 68.329 | -0.069 |
| 13 | 50.316 | 50.265 | -0.100 | 39.109 | 39.057 | -0.135 | 66.687 | 66.644 | -0.064 |
| 14 | 49.065 | 49.012 | -0.107 | 38.163 | 38.115 | -0.123 | 65.052 | 65.007 | -0.069 |
| 15 | 47.935 | 47.887 | -0.100 | 37.242 | 37.193 | -0.130 | 63.521 | 63.480 | -0.065 |
| 16 | 46.833 | 46.783 | -0.106 | 36.476 | 36.431 | -0.124 | 62.068 | 62.025 | -0.069 |
| 17 | 45.811 | 45.766 | -0.100 | 35.642 | 35.595 | -0.132 | 60.687 | 60.648 | -0.065 |
| 18 | 44.764 | 44.716 | -0.106 | 34.854 | 34.812 | -0.122 | 59.320 | 59.279 | -0.070 |
| 19 | 43.818 | 43.774 | -0.100 | 34.088 | 34.044 | -0.130 | 58.041 | 58.003 | -0.066 |
| 20 | 42.880 | 42.834 | -0.107 | 33.369 | 33.328 | -0.121 | 56.825 | 56.785 | -0.070 |
| 21 | 42.011 | 41.969 | -0.100 | 32.679 | 32.637 | -0.130 | 55.650 | 55.613 | -0.066 |
| 22 | 41.139 | 41.095 | -0.108 | 32.003 | 31.964 | -0.120 | 54.514 | 54.475 | -0.072 |
| 23 | 40.320 | 40.279 | -0.102 | 31.375 | 31.334 | -0.129 | 53.405 | 53.369 | -0.068 |
| 24 | 39.559 | 39.516 | -0.109 | 30.766 | 30.728 | -0.123 | 52.417 | 52.379 | -0.073 |
| 25 | 38.787 | 38.747 | -0.103 | 30.205 | 30.166 | -0.131 | 51.373 | 51.338 | -0.069 |
| 26 | 38.088 | 38.051 | -0.097 | 29.613 | 29.576 | -0.124 | 50.434 | 50.402 | -0.065 |
| 27 | 37.357 | 37.318 | -0.105 | 29.077 | 29.043 | -0.116 | 49.478 | 49.443 | -0.070 |
| 28 | 36.699 | 36.662 | -0.099 | 28.548 | 28.512 | -0.126 | 48.597 | 48.565 | -0.066 |
| 29 | 36.053 | 36.014 | -0.107 | 28.040 | 28.007 | -0.118 | 47.756 | 47.721 | -0.072 |
| 30 | 35.408 | 35.373 | -0.101 | 27.566 | 27.535 | -0.115 | 46.888 | 46.856 | -0.068 |
| 31 | 34.815 | 34.781 | -0.096 | 27.076 | 27.043 | -0.120 | 46.086 | 46.057 | -0.064 |

The picked code, at 27 C and held at 0 and 85 C:

| corner | temperature (C) | code | transistors (kHz) | model (kHz) | error (%) |
|---|---|---|---|---|---|
| typical | 27 | 13 | 50.316 | 50.265 | -0.100 |
| typical | 0 | 13 | 50.919 | 50.871 | -0.094 |
| typical | 85 | 13 | 48.694 | 48.634 | -0.123 |
| slow_cold | 27 | 4 | 50.525 | 50.459 | -0.130 |
| slow_cold | 0 | 4 | 51.076 | 51.015 | -0.119 |
| slow_cold | 85 | 4 | 48.979 | 48.900 | -0.161 |
| fast_hot | 27 | 26 | 50.434 | 50.402 | -0.065 |
| fast_hot | 0 | 26 | 51.050 | 51.021 | -0.057 |
| fast_hot | 85 | 26 | 48.804 | 48.763 | -0.085 |

Worst over the codes, and the shape error (largest distance from a third-order Butterworth, 0.1 to 3 times the cutoff) at mid-code:

| corner | worst error over the codes at 27 C (%) | shape error at mid-code, transistors (dB) | model (dB) |
|---|---|---|---|
| typical | 0.111 | 0.082 | 0.133 |
| slow_cold | 0.145 | 0.214 | 0.278 |
| fast_hot | 0.073 | 0.198 | 0.045 |

All 96 code runs and the 6 held runs lie within 0.17 % and read low, so the model is about 0.1 % slow throughout. The trim bench's model_error_pct at the picked code is 0.100 % (typical), 0.130 % (slow_cold) and 0.065 % (fast_hot).

## Shape error

The model's shape error departs from the transistors' by up to 0.28 dB, most at code 0:

| corner | model minus transistors, code 0 | code 31 | transistors, largest over the codes | model, largest |
|---|---|---|---|---|
| typical | -0.256 dB | +0.073 dB | 0.470 dB | 0.282 dB |
| slow_cold | -0.247 dB | +0.087 dB | 0.378 dB | 0.465 dB |
| fast_hot | -0.282 dB | +0.063 dB | 0.679 dB | 0.397 dB |

The model holds agnd as an ideal ground. In the transistors the input current returns through agnd, whose voltage reaches iout through the pin's capacitance and the conveyors' Y-to-X lag (finding K1 in the design review's review of the first cut). Near three times a high cutoff that path adds to the response, so the transistors' shape error grows at the low codes and the model's does not. The model's shape error is therefore good for a fault in the loop (a mirror ratio, a bank) and not a stand-in for the butterworth_shape row.

## Planted feedback-mirror fault

With the planted fault feedback_mirror (the feedback conveyor's 4/3 copy typed as 1.2 in the conveyor generator) applied to a copy of the project and the cells and layout rebuilt (`make cells layout`, then `signoff sim signoff/hammer_pole.toml trim ac --corner typical --samples 0`), the model reads the ratio from the conveyor's block run:

| figure at typical | design | with the fault |
|---|---|---|
| model_shape_error_db | 0.112 dB | 1.681 dB |
| ac.shape_error_db (transistors) | 0.082 dB | 1.858 dB |
| model_error_pct | 0.100 % | 0.070 % |

The model's shape error passes the 1 dB mark with the transistors', and its cutoff still follows theirs. Only typical was run with the fault.

## Not covered

- The model was not compared under mismatch. The trim bench prints model_error_pct in each mismatch sample too, but no row reads it there.
- agnd's impedance and the path through it are not in the model (see above).
- The extracted integrator_1 reads an effective X capacitance of about -0.08 pF at typical, which stands for its conveyor's extra lag against the schematic conveyor run (design note "Filter model: DC gain of the first fit").
