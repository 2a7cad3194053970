# agnd buffer

## Design

A string of twenty equal res_high_po segments (about 13 kohm each, 12.5 uA at typical) sets the level, and the buffer senses tap d10, so agnd sits at 0.5·avdd. Another ratio is one changed connection to another tap, in steps of avdd/20.

The buffer is a two-stage Miller amplifier in unity gain. The first stage is a pMOS pair (w = 100, l = 4, wells on the tail) with a 5 uA tail copied from the ibias diode and an nMOS mirror load. The second stage is class AB. The nMOS output xmno is driven directly from o1. A replica xmnr takes about a fifth of the nMOS output current out of the 5 uA that xmi0 draws from the pMOS diode xmdp, and the pMOS output xmpo copies xmdp fifteen times. The pMOS output therefore turns down as the nMOS turns up, the output quiescent current is 17 uA at typical (13 uA at slow_cold, 24 uA at fast_hot). The nMOS side sinks without a set limit and the pMOS side can source fifteen times the 5 uA of xmi0. Miller compensation is 3.2 pF in series with a res_high_po of w = 1, l = 10.

Decoupling is cap_mim_m3_1 inside the cell:
- 28.8 pF directly on agnd (four 60 um units). With the few pF of bank and switch parasitics, agnd stays capacitive against the -30 pF that the photodiode reflects onto it above the cutoff.
- 39 pF behind 1 kohm. Near and above the loop crossover this branch looks resistive and damps the negative conductance (about -0.3 mS near 3.5 MHz) that the same effect turns into.

## Results

Schematic, benches/agnd_block.sp with the bias cell feeding ibias and the eight conveyor ibias diodes on ib0 to ib7. The load is 4 pF to avss, 6.25 kohm to X ports that follow agnd with a 5 MHz lag, and a photodiode stand-in of -30 pF in series with -970 ohm (-0.3 mS at 3.5 MHz). phase_margin_deg uses that load, phase_margin_pure_deg a lossless -30 pF and phase_margin_nopd_deg no photodiode. The loop is measured without opening it (T = H/(1 − H) from a current into d10). benches/agnd_method_check.sp checks that readout on a two-pole loop and prints 51.90 against a known 51.90 degrees, and 30.66 against 30.66.

| Corner | agnd_v | supply_ua | iload_error_mv | phase_margin_deg | pure | nopd | zout_ohm_150k | noise_nv_max |
|---|---|---|---|---|---|---|---|---|
| typical | 1.650 | 48.1 | 0.13 | 70.4 | 84.1 | 66.4 | 102.7 | 147 |
| slow_cold | 1.500 | 38.0 | 0.16 | 79.7 | 85.6 | 70.4 | 144.4 | 149 |
| fast_hot | 1.800 | 65.0 | 0.10 | 54.0 | 81.9 | 61.4 | 74.5 | 149 |
| fast_hot_low | 1.500 | 60.5 | 0.10 | 55.1 | 81.3 | 61.1 | 80.3 | 150 |
| ss_hot | 1.500 | 45.6 | 0.17 | 78.7 | 85.8 | 70.2 | 145.5 | 155 |
| ff_cold | 1.500 | 50.5 | 0.10 | 56.5 | 81.3 | 61.3 | 76.7 | 142 |
| sf | 1.500 | 45.5 | 0.14 | 71.0 | 83.3 | 65.9 | 112.1 | 149 |
| fs | 1.500 | 46.6 | 0.13 | 69.9 | 84.0 | 66.3 | 102.5 | 145 |
| tt_cold | 1.650 | 45.2 | 0.14 | 69.7 | 83.8 | 66.1 | 99.5 | 141 |
| tt_hot | 1.650 | 53.7 | 0.12 | 70.1 | 84.2 | 66.5 | 107.3 | 154 |

supply_ua includes the divider and the 5 uA taken through ibias. The noise maximum is at 1 kHz at every corner. A scratch transient stepped the load from 0 to 30 uA and then to -30 uA (10 ns edges) at typical, fast_hot and ff_cold. After the first step less than 40 uV peak to peak was left 3 us later. After the reversal, fast_hot was still 4.8 mV away 3.9 us later, so large-signal recovery at that corner is slow, and its cause is not yet known.

Source capacitance on iin, scaling the stand-in with it (-3 times the capacitance, same time constant):

| Photodiode | typical | fast_hot | slow_cold |
|---|---|---|---|
| 5 pF | 69.5 | 61.9 | 74.7 |
| 7.5 pF | 70.7 | 60.1 | 77.2 |
| 10 pF | 70.4 | 54.0 | 79.7 |
| 12.5 pF | 64.0 | 38.8 | 82.1 |
| 15 pF | 34.4 | 15.1 | 81.3 |
| 20 pF | negative readout | negative readout | negative readout |

The buffer keeps 60 degrees up to 12.5 pF at typical and 7.5 pF at fast_hot, and keeps a positive margin up to 15 pF. At 20 pF the net capacitance on agnd is negative, the readout falls below zero, and the bench stops with an error because its readout leaves 0 to 180 degrees.

## Open points

- Noise misses the 50 nV/√Hz budget by three times at 1 kHz (about 147 nV/√Hz) and reaches 52 nV/√Hz at 100 kHz. The white floor is the divider (about 33 nV/√Hz) plus the first stage, and flicker of the small nMOS mirror load (w = 10, l = 4) dominates below 10 kHz. Loads of w = 20, l = 20 bring 1 kHz to 57 nV/√Hz, but the larger nd pole cuts the phase margin to 46 degrees, so they are not in.
- zout_ohm_150k misses 100 ohm by 3 % at typical and by up to 49 % at slow_cold and ss_hot. With the decoupling that the -30 pF forces, 100 ohm at 150 kHz needs an output-stage gm near 0.9 mS, which is about 27 uA at the 17 per volt that these devices reach.
- supply_ua exceeds 50 uA at fast_hot (65.0), fast_hot_low (60.5), tt_hot (53.7) and ff_cold (50.5). All buffer currents follow the reference, which rises by 36 % from typical to fast_hot.
- phase_margin_deg with the photodiode stand-in is below 60 degrees at fast_hot, fast_hot_low and ff_cold (54.0 to 56.5). Without the photodiode, and with a lossless -30 pF, it stays above 61 degrees at every corner.
- The operating points of agnd_block.sp need ngspice's gmin stepping at slow_cold, ff_cold and sf, even with .nodeset. They converge, and none falls back to a transient.
- Mismatch has not been run.
