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

All figures are from the schematic (transistors, kit passives, estimated wire loads), from `make crossings` on the design with the scaled inner currents and the load-compensated agnd buffer. The trim bench picks its code at 27 C at each crossing's process and supply.

| Corner | window error (mV) | window beta min | start-up (us) | shape error (dB) | mid-code cutoff (kHz) | agnd phase margin (deg) | code | trimmed error (%) | spare codes |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.13 | 0.9885 | 10.15 | 0.022 | 36.17 | 85.4 | 5 | 0.76 | 5 |
| ff_cold_low | 1.66 | 0.9895 | 10.10 | 0.144 | 63.74 | 73.0 | 27 | 0.21 | 4 |
| fast_hot_low | 1.99 | 0.9880 | 10.06 | 0.136 | 60.86 | 75.9 | 27 | 0.21 | 4 |
| sf | 2.04 | 0.9886 | 10.13 | 0.148 | 47.74 | 73.9 | 14 | 0.15 | 14 |
| fs | 1.74 | 0.9898 | 10.13 | 0.196 | 46.88 | 81.2 | 13 | 0.62 | 13 |
| ss_low_passives | 1.65 | 0.9897 | 10.10 | 0.115 | 64.28 | 67.5 | 28 | 0.88 | 3 |
| ff_high_passives | 1.81 | 0.9901 | 10.19 | 0.139 | 35.90 | 88.9 | 5 | 0.20 | 5 |

Every block works at every crossing and every row that these benches carry is met. The conveyor window bench uses its own stand-ins for the bias current and agnd (a fixed 5 uA and 0.545·avdd), so it checks the conveyor alone.

Two cases came close and are kept in mind:
- ss_low_passives has the highest mid-code cutoff (64.3 kHz) and leaves 3 spare codes at the top of the range, one more than the limit.
- ff_high_passives gave a trimmed error of 2.96 % with the first picker, which assumed 0.7 units of node parasitics. The conveyors' fixed poles raise a higher cutoff by more, which reads as about one unit less capacitance. With the picker's effective parasitics set to -1 unit (fitted at typical, slow_cold and fast_hot) the error fell to 0.20 %.

Not run at the crossings: the offset mismatch run, THD, power and the 45 kHz swing. The conveyor's characterisation bench ran at typical, slow_cold, fast_hot and fast_hot_low only (doc/notes/moccii-design.md).
