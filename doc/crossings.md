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

All figures are from one `make crossings` (the nominal runs, `--samples 0`, two jobs) on the filter with the buffered source, the bottom-plate banks with their hold switches, the ripple filters on agnd and on the buffer's Y, and integrator_1 drawn with its redrawn cascode row. Every whole-filter bench simulated integrator_1 extracted and the other blocks as schematics with their estimated wire loads. The trim bench picks its code at 27 C at each crossing's process and supply, so ss_hot repeats slow_cold's pick and fast_hot_low repeats ff_cold_low's. The mid-code cutoff is the ac bench's, at the crossing's temperature.

| Corner | window error (mV) | start-up (us) | shape error (dB) | stopband (dB) | mid-code cutoff (kHz) | agnd phase margin, 2 / 10 / 60 pF (deg) | code | trimmed error (%) | spare codes |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.47 | 10.15 | 0.168 | 58.7 | 34.56 | 94.1 / 94.1 / 94.2 | 3 | 0.74 | 3 |
| ff_cold_low | 1.99 | 10.10 | 0.235 | 42.3 | 60.93 | 93.3 / 93.3 / 93.4 | 25 | 0.07 | 6 |
| fast_hot_low | 2.18 | 10.06 | 0.216 | 43.6 | 58.25 | 92.4 / 92.4 / 92.5 | 25 | 0.07 | 6 |
| sf | 2.31 | 10.13 | 0.089 | 50.3 | 45.47 | 95.2 / 95.2 / 95.2 | 12 | 0.15 | 12 |
| fs | 2.23 | 10.13 | 0.144 | 50.5 | 45.06 | 92.5 / 92.5 / 92.5 | 12 | 1.10 | 12 |
| ss_low_passives | 1.97 | 10.10 | 0.235 | 41.8 | 62.14 | 91.8 / 91.8 / 91.8 | 26 | 0.11 | 5 |
| ff_high_passives | 1.69 | 10.19 | 0.172 | 59.3 | 34.14 | 96.0 / 96.0 / 96.0 | 3 | 0.74 | 3 |

The benches that the changed filter added:

| Corner | source shift 2 to 50 pF (%) | to 100 pF (%) | code write 16 to 12 / 0 to 31 / 15 to 16 (us) | codes without an operating point | supply rejection (dB) | the same, integrator_2 and 3 drawn (dB) |
|---|---|---|---|---|---|---|
| ss_hot | 0.31 | 1.17 | 12.5 / 35.7 / 22.5 | 0 of 32 | 53.4 | 55.1 |
| ff_cold_low | 0.29 | 1.09 | 5.2 / 17.9 / 6.4 | 0 of 32 | 50.0 | 51.8 |
| fast_hot_low | 0.29 | 1.08 | 5.4 / 18.9 / 6.6 | 0 of 32 | 49.8 | 51.5 |
| sf | 0.18 | 0.70 | 7.0 / 25.1 / 8.5 | 0 of 32 | 50.0 | 51.4 |
| fs | 0.38 | 1.45 | 10.2 / 26.7 / 11.2 | 0 of 32 | 52.2 | 53.9 |
| ss_low_passives | 0.42 | 1.60 | 7.7 / 19.1 / 8.4 | 0 of 32 | 49.7 | 51.6 |
| ff_high_passives | 0.19 | 0.75 | 9.8 / 34.8 / 21.3 | 0 of 32 | 54.6 | 56.2 |

Every block works at every crossing. Every row that these benches carry is met but one. supply_rejection read 49.73 dB at ss_low_passives and 49.85 dB at fast_hot_low, against its 50 dB, with the least rejection near 47 kHz. Both are crossings of the low passives with the lowest supply. integrator_2 and integrator_3 were drawn after this run, and the psrr bench was then run again at the crossings with the three integrators extracted (`signoff sim crossings/hammer_pole_crossings.toml psrr --corner ... --samples 0`). Its least figure over the seven crossings was 51.42 dB (sf), and every crossing met the row. The drawn banks carry less capacitance from the nodes to avss than the wire loads that stood in for them. The last column gives that second run, read from its values.csv.

The conveyor window bench uses its own stand-ins for the bias current and agnd (a fixed 5 uA and 0.545·avdd), so it checks the conveyor alone. The largest code-write time, 35.7 us for 0 to 31 at ss_hot, stays inside the 50 us of the row. The agnd margin hardly moves with the source now that the buffer isolates iin.

Not run at the crossings: the mismatch rows (this run had no samples), and the offset, THD, power, held-code, 45 kHz swing and power-up benches.
