# Filter model against the transistors

The filter model (model/) solves the small-signal circuit of the whole filter node by node. Its parameters come from block runs at the corner and temperature of the run, made by benches/blocks.py through the sign-off's header and netlist:

| Block run | What the model takes from it |
|---|---|
| moccii_feedback, moccii_input, moccii | β, R_x, each Z+ output's DC current gain and pole (fitted from 10 kHz to 1 MHz), output admittance, Y admittance |
| res_50k | the resistors outside the integrators |
| integrator_1 (extracted), integrator_2, integrator_3 | each node's capacitance and series loss at 50 kHz at every code, and the X load (resistor and X capacitance) |
| photodiode at the iin level | capacitance and shunt conductance at iin |

The wire loads of the top level (cwire_*, from the macro's extraction) are read from benches/wire_loads.spice. No figure is carried over from an earlier run.

We compare the cutoff of the transistors' whole-filter ac run with the model's, both read by the same measurement on the transistors' frequency points (50 a decade). The model's own cutoff, found exactly, lies 0.04 to 0.08 % above the one read on these points, so that interpolation is kept out of the comparison.

## How the records were made

```
make model-records
```

It runs `signoff sim benches/model_records.toml model_records --corner CORNER --at temp=0,27,85` at typical, slow_cold and fast_hot, with integrator_1 extracted and nominal devices (the bench has no mismatch rows), and benches/model_records_table.py writes the tables below from the runs' logs. The tables are generated and copied here unchanged. The run took 18 minutes on two cores, beside another run on four.

At 27 C every code is compared. At 0 and 85 C the code is the one that the tester picks at 27 C from the transistors' mid-code cutoff, held, as in the held bench.

## Results

Error is model against transistors, in %. The locked row model_agreement allows 2 % at the picked code.

| code | typical transistors (kHz) | model (kHz) | error (%) | slow_cold transistors (kHz) | model (kHz) | error (%) | fast_hot transistors (kHz) | model (kHz) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 74.684 | 74.522 | -0.216 | 58.287 | 58.145 | -0.245 | 99.494 | 99.343 | -0.151 |
| 1 | 72.001 | 71.840 | -0.224 | 56.135 | 55.994 | -0.253 | 95.878 | 95.746 | -0.138 |
| 2 | 69.439 | 69.299 | -0.202 | 54.058 | 53.918 | -0.260 | 92.424 | 92.290 | -0.145 |
| 3 | 67.049 | 66.910 | -0.207 | 52.229 | 52.089 | -0.268 | 89.253 | 89.118 | -0.152 |
| 4 | 64.823 | 64.685 | -0.214 | 50.411 | 50.292 | -0.237 | 86.340 | 86.204 | -0.158 |
| 5 | 62.818 | 62.678 | -0.222 | 48.799 | 48.680 | -0.244 | 83.625 | 83.505 | -0.144 |
| 6 | 60.837 | 60.715 | -0.201 | 47.241 | 47.122 | -0.251 | 80.970 | 80.848 | -0.151 |
| 7 | 59.011 | 58.888 | -0.209 | 45.855 | 45.751 | -0.226 | 78.559 | 78.435 | -0.158 |
| 8 | 57.373 | 57.248 | -0.217 | 44.514 | 44.410 | -0.234 | 76.346 | 76.237 | -0.143 |
| 9 | 55.741 | 55.631 | -0.198 | 43.284 | 43.179 | -0.244 | 74.166 | 74.054 | -0.151 |
| 10 | 54.221 | 54.109 | -0.207 | 42.078 | 41.985 | -0.221 | 72.182 | 72.067 | -0.159 |
| 11 | 52.790 | 52.690 | -0.189 | 40.950 | 40.855 | -0.230 | 70.207 | 70.105 | -0.145 |
| 12 | 51.403 | 51.301 | -0.198 | 39.885 | 39.800 | -0.213 | 68.403 | 68.298 | -0.153 |
| 13 | 50.151 | 50.051 | -0.200 | 38.864 | 38.779 | -0.219 | 66.680 | 66.586 | -0.141 |
| 14 | 48.876 | 48.782 | -0.192 | 37.915 | 37.828 | -0.230 | 65.016 | 64.919 | -0.149 |
| 15 | 47.729 | 47.632 | -0.203 | 36.988 | 36.910 | -0.209 | 63.461 | 63.374 | -0.137 |
| 16 | 46.620 | 46.533 | -0.186 | 36.220 | 36.138 | -0.226 | 61.980 | 61.890 | -0.145 |
| 17 | 45.586 | 45.496 | -0.198 | 35.377 | 35.303 | -0.207 | 60.584 | 60.502 | -0.134 |
| 18 | 44.532 | 44.450 | -0.183 | 34.592 | 34.516 | -0.218 | 59.189 | 59.105 | -0.142 |
| 19 | 43.583 | 43.498 | -0.195 | 33.816 | 33.748 | -0.201 | 57.901 | 57.824 | -0.132 |
| 20 | 42.631 | 42.554 | -0.180 | 33.110 | 33.039 | -0.214 | 56.657 | 56.578 | -0.140 |
| 21 | 41.770 | 41.700 | -0.168 | 32.400 | 32.336 | -0.198 | 55.478 | 55.406 | -0.131 |
| 22 | 40.874 | 40.801 | -0.179 | 31.739 | 31.680 | -0.183 | 54.315 | 54.239 | -0.140 |
| 23 | 40.066 | 39.999 | -0.167 | 31.088 | 31.028 | -0.194 | 53.206 | 53.137 | -0.130 |
| 24 | 39.279 | 39.209 | -0.178 | 30.494 | 30.438 | -0.184 | 52.189 | 52.116 | -0.139 |
| 25 | 38.519 | 38.455 | -0.166 | 29.910 | 29.852 | -0.197 | 51.149 | 51.082 | -0.130 |
| 26 | 37.803 | 37.735 | -0.179 | 29.335 | 29.281 | -0.182 | 50.213 | 50.152 | -0.122 |
| 27 | 37.076 | 37.014 | -0.167 | 28.809 | 28.752 | -0.196 | 49.230 | 49.165 | -0.131 |
| 28 | 36.430 | 36.373 | -0.157 | 28.262 | 28.210 | -0.183 | 48.354 | 48.295 | -0.122 |
| 29 | 35.758 | 35.698 | -0.168 | 27.769 | 27.721 | -0.172 | 47.484 | 47.421 | -0.132 |
| 30 | 35.128 | 35.072 | -0.158 | 27.274 | 27.224 | -0.184 | 46.626 | 46.568 | -0.123 |
| 31 | 34.527 | 34.468 | -0.171 | 26.797 | 26.750 | -0.172 | 45.831 | 45.777 | -0.116 |

The picked code, at 27 C and held at 0 and 85 C:

| corner | temperature (C) | code | transistors (kHz) | model (kHz) | error (%) |
|---|---|---|---|---|---|
| typical | 27 | 13 | 50.151 | 50.051 | -0.200 |
| typical | 0 | 13 | 50.733 | 50.643 | -0.176 |
| typical | 85 | 13 | 48.550 | 48.445 | -0.214 |
| slow_cold | 27 | 4 | 50.411 | 50.292 | -0.237 |
| slow_cold | 0 | 4 | 50.944 | 50.829 | -0.225 |
| slow_cold | 85 | 4 | 48.883 | 48.745 | -0.281 |
| fast_hot | 27 | 26 | 50.213 | 50.152 | -0.122 |
| fast_hot | 0 | 26 | 50.804 | 50.746 | -0.115 |
| fast_hot | 85 | 26 | 48.602 | 48.530 | -0.149 |

Worst over the codes, and the shape error (largest distance from a third-order Butterworth, 0.1 to 3 times the cutoff) at mid-code:

| corner | worst error over the codes at 27 C (%) | shape error at mid-code, transistors (dB) | model (dB) |
|---|---|---|---|
| typical | 0.224 | 0.209 | 0.057 |
| slow_cold | 0.268 | 0.139 | 0.209 |
| fast_hot | 0.159 | 0.395 | 0.164 |

All 96 code runs and the 6 held runs lie within 0.29 % and read low, so the model is about 0.2 % slow throughout. The trim bench's model_error_pct at the picked code in the sign-off is 0.200 % (typical), 0.237 % (slow_cold) and 0.122 % (fast_hot).

## Shape error

The model's shape error departs from the transistors' by up to 0.42 dB, most at code 0:

| corner | model minus transistors, code 0 | code 31 | transistors, largest over the codes | model, largest |
|---|---|---|---|---|
| typical | -0.353 dB | +0.075 dB | 0.798 dB | 0.445 dB |
| slow_cold | -0.316 dB | +0.084 dB | 0.581 dB | 0.409 dB |
| fast_hot | -0.421 dB | +0.062 dB | 1.141 dB | 0.720 dB |

At fast_hot the transistors' shape error passes 1 dB at codes 0 to 2 (1.14, 1.04 and 1.02 dB, cutoffs of 92 to 99 kHz). No tester picks those codes there (the picks are codes 4 to 26 over the corners and the crossings). At the picked code the transistors' shape error is 0.258 dB (typical, code 13), 0.234 dB (slow_cold, code 4) and 0.147 dB (fast_hot, code 26), and the butterworth_shape row, judged at mid-code, reads 0.39 dB at worst. Before the conveyor ran at 4.25 uA for the dynamic range (doc/notes/noise-dynamic-range.md) the largest was 0.68 dB; the cause of the rise was not traced.

The model holds agnd as an ideal ground. In the transistors the input current returns through agnd, whose voltage reaches iout through the pin's capacitance and the conveyors' Y-to-X lag (finding K1 in the design review's review of the first cut). Near three times a high cutoff that path adds to the response, so the transistors' shape error grows at the low codes and the model's does not. The model's shape error is therefore good for a fault in the loop (a mirror ratio, a bank) and not a stand-in for the butterworth_shape row.

## Planted feedback-mirror fault

With the planted fault feedback_mirror (the feedback conveyor's 4/3 copy typed as 1.2 in the conveyor generator) applied to a copy of the project and the cells and layout rebuilt (`make cells layout`, then `signoff sim signoff/hammer_pole.toml trim ac --corner typical --samples 0`), the model reads the ratio from the conveyor's block run:

| figure at typical, on the design before the conveyor ran at 4.25 uA | design | with the fault |
|---|---|---|
| model_shape_error_db | 0.112 dB | 1.681 dB |
| ac.shape_error_db (transistors) | 0.082 dB | 1.858 dB |
| model_error_pct | 0.100 % | 0.070 % |

The model's shape error passes the 1 dB mark with the transistors', and its cutoff still follows theirs. Only typical was run with the fault.

## Not covered

- The model was not compared under mismatch here. In the crossings' mismatch samples (doc/crossings.md) its trimmed cutoff was off the transistors' by up to 2.8 %, since each sample's block runs draw their own mismatch; no row reads it there.
- agnd's impedance and the path through it are not in the model (see above).
- The extracted integrator_1 reads an effective X capacitance of about -0.08 pF at typical, which stands for its conveyor's extra lag against the schematic conveyor run (design note "Filter model: DC gain of the first fit").
