# Crossings of the ranges

The sign-off corners tie the passives to the process (slow with high resistors and capacitors, fast with low ones) and the supply to the temperature. Before the corners count as closed, we ran the shortest bench of each block once at the crossings that the specification's ranges allow. `make crossings` runs them through crossings/hammer_pole_crossings.toml, which adds these corners to the sign-off ones. CI does not run them.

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

All figures are from one `make crossings` on the design with the direct agnd decoupling, the longer mirrors, the segmented resistors and integrator_1 drawn. Every whole-filter bench simulates integrator_1 extracted and the other blocks as schematics. The trim bench picks its code at 27 C at each crossing's process and supply, so ss_hot repeats slow_cold's pick and fast_hot_low repeats ff_cold_low's. The agnd bench ran with 2 pF, the 10 pF model and 60 pF on iin.

| Corner | window error (mV) | window beta min | start-up (us) | shape error (dB) | stopband (dB) | mid-code cutoff (kHz) | agnd phase margin, 2 / 10 / 60 pF (deg) | code | trimmed error (%) | spare codes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.29 | 0.9878 | 10.14 | 0.207 | 46.2 | 35.38 | 94.3 / 95.9 / 80.8 | 4 | 1.05 | 4 |
| ff_cold_low | 1.85 | 0.9892 | 10.10 | 0.137 | 42.3 | 62.24 | 93.0 / 94.5 / 76.0 | 26 | 0.13 | 5 |
| fast_hot_low | 2.00 | 0.9877 | 10.06 | 0.132 | 43.2 | 59.53 | 92.4 / 93.7 / 74.3 | 26 | 0.13 | 5 |
| sf | 2.26 | 0.9877 | 10.13 | 0.073 | 44.3 | 46.55 | 94.3 / 95.4 / 92.0 | 13 | 0.03 | 13 |
| fs | 1.97 | 0.9894 | 10.13 | 0.281 | 45.0 | 45.90 | 92.8 / 94.5 / 75.5 | 12 | 0.85 | 12 |
| ss_low_passives | 1.83 | 0.9895 | 10.10 | 0.181 | 41.6 | 62.87 | 90.9 / 92.7 / 68.7 | 26 | 0.80 | 5 |
| ff_high_passives | 1.81 | 0.9900 | 10.19 | 0.096 | 46.5 | 35.12 | 96.2 / 97.6 / 85.6 | 4 | 0.01 | 4 |

Every block works at every crossing and every row that these benches carry is met. The sign-off's mismatch rows ran at each crossing too (30 samples): the worst trimmed error was 1.97 % (ff_high_passives), the worst shape error 0.51 dB (fs) and the worst DC gain 0.14 dB. The conveyor window bench uses its own stand-ins for the bias current and agnd (a fixed 5 uA and 0.545·avdd), so it checks the conveyor alone.

Two cases came closest:
- ss_low_passives has the highest mid-code cutoff (62.9 kHz), the least stopband margin (41.6 dB against 40, set by the filter's own slope at 300 kHz) and the least agnd margin with 60 pF on iin (68.7 degrees).
- The first crossing run, on the first cut, gave 2.96 % trimmed error at ff_high_passives with a picker that assumed 0.7 units of node parasitics. The conveyors' fixed poles raise a higher cutoff by more, which reads as about one unit less capacitance. With the picker's effective parasitics at -1 unit the error is now 0.01 %.

Not run at the crossings: the offset, THD, power, code-write and 45 kHz swing benches.
