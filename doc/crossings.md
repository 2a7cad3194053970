# Crossings of the ranges

The sign-off corners tie the passives to the process (slow with high resistors and capacitors, fast with low ones) and the supply to the temperature. Before the corners count as closed, we ran the shortest bench of each block once at the crossings that the specification's ranges allow. `make crossings` runs them through crossings/hammer_pole_crossings.toml, which adds these corners to the sign-off ones, in one `signoff sim` call over every bench and crossing, without mismatch samples. CI does not run them.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 85 C | high |
| ff_cold_low | ff | 3.0 V | 0 C | low |
| fast_hot_low | ff | 3.0 V | 85 C | low |
| sf | sf | 3.0 V | 27 C | typical |
| fs | fs | 3.0 V | 27 C | typical |
| ss_low_passives | ss | 3.0 V | 0 C | low |
| ff_high_passives | ff | 3.6 V | 85 C | high |

fast_hot_low is the crossing of fast process, 85 C and the lowest supply, where the reference runs about 1.35 times its typical current with low resistors and the mirrors need their largest saturation voltages at the lowest supply.

## Results

All figures are from one `make crossings CROSSING_JOBS=6` (2026-12-25, the nominal runs, `--samples 0`) on the filter as it stood before the macro was drawn: every leaf (the three integrators, the six conveyors, bias and agnd) simulated from its reduced extraction, the top level as a schematic with estimated wire loads (0.3 pF on sum, 0.1 pF on each node). It took 9 min 6 s and 52 CPU-minutes. The tables below are from that run; the rerun with the macro's wire loads follows them. The trim bench picks its code at 27 C at each crossing's process and supply, so ss_hot repeats slow_cold's pick and fast_hot_low repeats ff_cold_low's. The mid-code cutoff is the ac bench's, at the crossing's temperature.

| Corner | window error (mV) | start-up (us) | shape error (dB) | stopband (dB) | mid-code cutoff (kHz) | agnd phase margin, 2 / 10 / 60 pF (deg) | code | trimmed error (%) | spare codes |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.38 | 10.05 | 0.312 | 54.4 | 35.50 | 93.5 / 93.5 / 93.5 | 5 | 0.02 | 5 |
| ff_cold_low | 1.87 | 10.04 | 0.086 | 41.0 | 62.46 | 91.9 / 91.9 / 91.9 | 26 | 0.69 | 5 |
| fast_hot_low | 2.00 | 10.01 | 0.100 | 42.1 | 59.73 | 90.7 / 90.7 / 90.7 | 26 | 0.69 | 5 |
| sf | 2.13 | 10.06 | 0.174 | 48.1 | 46.69 | 94.0 / 94.0 / 94.0 | 13 | 0.67 | 13 |
| fs | 2.19 | 10.05 | 0.362 | 48.0 | 46.11 | 91.7 / 91.7 / 91.7 | 13 | 0.61 | 13 |
| ss_low_passives | 1.90 | 10.04 | 0.094 | 40.5 | 63.63 | 90.8 / 90.8 / 90.8 | 27 | 0.82 | 4 |
| ff_high_passives | 1.57 | 10.10 | 0.265 | 54.8 | 35.15 | 94.9 / 94.9 / 94.9 | 5 | 1.30 | 5 |

| Corner | source shift, cpd 2 to 50 pF (%) | cpd to 100 pF (%) | code write 16 to 12 / 0 to 31 / 15 to 16 (us) | codes without an operating point | supply rejection (dB), at (kHz) | X ports from agnd (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.33 | 1.28 | 9.5 / 33.8 / 20.7 | 0 of 32 | 55.1 at 28.8 | 0.38 |
| ff_cold_low | 0.31 | 1.19 | 5.0 / 17.9 / 6.1 | 0 of 32 | 51.7 at 50.0 | 0.13 |
| fast_hot_low | 0.31 | 1.17 | 5.3 / 18.8 / 6.4 | 0 of 32 | 51.4 at 47.9 | 0.23 |
| sf | 0.20 | 0.76 | 7.0 / 24.8 / 14.1 | 0 of 32 | 50.8 at 43.7 | 0.02 |
| fs | 0.41 | 1.58 | 7.2 / 25.0 / 8.6 | 0 of 32 | 53.8 at 36.3 | 0.41 |
| ss_low_passives | 0.44 | 1.72 | 4.9 / 17.5 / 6.0 | 0 of 32 | 51.5 at 50.0 | 0.13 |
| ff_high_passives | 0.21 | 0.83 | 9.6 / 34.2 / 21.0 | 0 of 32 | 56.1 at 28.8 | 0.47 |

The outputs at the picked code (trim bench), with the model's band-pass centre and notch against the transistors':

| Corner | band-pass centre (kHz) | peak (dB) | Q | notch (kHz) | notch depth (dB) | band-reject at 500 kHz (dB) | high-pass corner (kHz) | high-pass at 500 kHz (dB) | model: cutoff / centre / notch (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 50.87 | 0.15 | 0.982 | 49.58 | 53.9 | -0.59 | 49.95 | -0.68 | 0.55 / 0.21 / 0.15 |
| ff_cold_low | 49.82 | 0.09 | 0.998 | 49.10 | 56.6 | -0.39 | 49.50 | -0.54 | 0.36 / 0.13 / 0.10 |
| fast_hot_low | 49.82 | 0.09 | 0.998 | 49.10 | 56.6 | -0.39 | 49.50 | -0.54 | 0.36 / 0.13 / 0.10 |
| sf | 50.76 | 0.12 | 0.991 | 49.80 | 56.8 | -0.34 | 50.13 | -0.45 | 1.04 / 1.79 / 0.15 |
| fs | 50.53 | 0.00 | 0.982 | 49.68 | 38.3 | -0.62 | 50.62 | -0.78 | 0.49 / 0.22 / 0.10 |
| ss_low_passives | 49.82 | 0.07 | 0.997 | 49.13 | 48.2 | -0.45 | 49.63 | -0.61 | 0.37 / 0.11 / 0.10 |
| ff_high_passives | 50.22 | 0.14 | 0.984 | 49.03 | 56.5 | -0.48 | 49.41 | -0.57 | 0.46 / 0.19 / 0.10 |

Every block works at every crossing, and every row that these benches carry is met. The rows nearest their limits: spare_codes 4 at ss_low_passives (at least 4), stopband 40.5 dB at ss_low_passives (at least 40), supply_rejection 50.8 dB at sf (at least 50), model_bandpass_centre 1.79 % at sf (at most 2), and notch_frequency 1.95 % at ff_high_passives (at most 3). The ac and trim benches at ff_cold_low and fast_hot_low read the same outputs at 27 C, since the trim bench runs at 27 C. At sf the model puts the band-pass centre 1.8 % low, while its cutoff and notch stay within 1.04 and 0.15 %; the cause was not traced. At fs the notch is 38.3 dB deep against 48 to 57 dB elsewhere; the conveyor window's alpha error is also largest there (0.76 %), but whether it sets the depth was not traced.

The conveyor window bench uses its own stand-ins for the bias current and agnd (a fixed 5 uA and 0.545·avdd), so it checks the conveyor alone. The largest code-write time, 34.2 us for 0 to 31 at ff_high_passives, stays inside the 50 us of the row. The agnd margin hardly moves with the source, since the buffer isolates iin.

Not run at the crossings: the mismatch rows (this run had no samples), and the offset, THD, power, held-code, 45 kHz swing and power-up benches. The stretch of the held-code row (within 4 %) fails at 85 C with the process, supply and passives of ff_high_passives or ss_low_passives, and with typical transistors at 3.6 V, which no corner here covers (the whole extracted macro, in a run outside the project's benches). Where the 27 C pick lands low by most of a code step, the cutoff's fall from 27 C to 85 C takes it past 4 %. The binding 8 % holds in those cases.

## Rerun with the drawn macro's wire loads

`make crossings CROSSING_JOBS=6` was run again here on 2026-12-25 with the top level's wire loads set from the drawn macro's extraction (156 fF on sum, 81 to 108 fF on the nodes, 1.9 pF on agnd, in benches/wire_loads.spice). It took 9 min 0 s and 51 CPU-minutes. Every row that its benches carry was met at every crossing. The worst value of each row near its limit, from the run's own printout:

| Row | Limit | Worst | At |
|---|---|---|---|
| spare_codes | at least 4 | 4 | ss_low_passives |
| stopband | at least 40 dB | 40.48 dB | ss_low_passives |
| supply_rejection | at least 50 dB | 50.70 dB | sf |
| model_bandpass_centre | at most 2 % | 1.79 % | sf |
| notch_frequency | at most 3 % | 1.95 % | ff_high_passives |
| cutoff_trimmed | at most 3 % | 1.37 % | ff_high_passives |
| notch_depth | at least 30 dB | 38.0 dB | fs |
| code_write_settling | at most 50 us | 34.2 us | ff_high_passives, 0 to 31 |
| op_every_code | no failure | 0 of 32 | every crossing |

Against the worst values of the earlier run, none moved by more than 0.07 % (the trimmed cutoff and the high-pass corner), 0.3 dB (the notch depth at fs) or 0.2 degrees (the agnd phase margin). The trimmed macro itself (signoff/hammer_pole_macro.toml) was not run at the crossings.
