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

All figures are from one `make crossings` on the design with the conveyor at 4.25 uA and its 14/17 n mirrors (the dynamic-range change), the direct agnd decoupling, the segmented resistors and integrator_1 drawn. Every whole-filter bench simulates integrator_1 extracted and the other blocks as schematics. The trim bench picks its code at 27 C at each crossing's process and supply, so ss_hot repeats slow_cold's pick and fast_hot_low repeats ff_cold_low's. The agnd bench ran with 2 pF, the 10 pF model and 60 pF on iin. The mid-code cutoff is the ac bench's, at the crossing's temperature.

| Corner | window error (mV) | window beta min | start-up (us) | shape error (dB) | stopband (dB) | mid-code cutoff (kHz) | agnd phase margin, 2 / 10 / 60 pF (deg) | code | trimmed error (%) | spare codes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.47 | 0.9874 | 10.15 | 0.136 | 48.0 | 35.13 | 94.3 / 95.8 / 82.2 | 4 | 0.82 | 4 |
| ff_cold_low | 1.99 | 0.9887 | 10.10 | 0.328 | 42.8 | 62.05 | 93.0 / 94.3 / 78.7 | 26 | 0.76 | 5 |
| fast_hot_low | 2.18 | 0.9871 | 10.06 | 0.326 | 44.3 | 59.38 | 92.4 / 93.4 / 76.9 | 26 | 0.76 | 5 |
| sf | 2.31 | 0.9876 | 10.13 | 0.204 | 45.2 | 46.30 | 94.3 / 95.6 / 86.7 | 13 | 0.43 | 13 |
| fs | 2.23 | 0.9878 | 10.13 | 0.168 | 47.1 | 45.71 | 92.8 / 94.2 / 77.8 | 12 | 0.55 | 12 |
| ss_low_passives | 1.97 | 0.9891 | 10.10 | 0.108 | 42.2 | 62.70 | 91.0 / 92.5 / 72.8 | 26 | 0.27 | 5 |
| ff_high_passives | 1.69 | 0.9897 | 10.19 | 0.130 | 48.3 | 34.92 | 96.2 / 97.4 / 86.3 | 4 | 0.20 | 4 |

Every block works at every crossing and every row that these benches carry is met, with one failure of the run itself: at sf, 3 of the trim bench's 30 mismatch samples stopped in the filter model, whose conveyor fit refused an in-band lead of the input conveyor (doc/notes/model-fit.md). After the fix, the trim bench alone was run again at sf with its 30 samples (`signoff sim crossings/hammer_pole_crossings.toml trim --corner sf --samples 30`), and all 30 were met, the worst at 1.24 %. The rest of the crossings were not run again: the fix changes only the model's reading of a lead, which none of their nominal runs showed.

The sign-off's mismatch rows ran at each crossing too (30 samples): the worst trimmed error was 1.92 % (ss_hot), the worst shape error 0.64 dB (ff_cold_low) and the worst DC gain -0.14 dB (fs). In the mismatch samples the model's trimmed cutoff is off the transistors' by up to 2.8 % (sf): each sample's block runs draw their own mismatch, apart from the filter's, so the model stands for the nominal filter there. The locked model_agreement row is judged without mismatch and reads 0.14 to 0.68 % at the crossings. The conveyor window bench uses its own stand-ins for the bias current and agnd (a fixed 5 uA and 0.545·avdd), so it checks the conveyor alone.

Two cases came closest:
- ss_low_passives has the highest mid-code cutoff (62.7 kHz), the least stopband margin (42.2 dB against 40, set by the filter's own slope at 300 kHz) and the least agnd margin with 60 pF on iin (72.8 degrees).
- The first crossing run, on the first cut, gave 2.96 % trimmed error at ff_high_passives with a picker that assumed 0.7 units of node parasitics. The conveyors' fixed poles raise a higher cutoff by more, which reads as about one unit less capacitance. With the picker's effective parasitics at -1 unit the error is now 0.01 %.

Not run at the crossings: the offset, THD, power, code-write and 45 kHz swing benches.
