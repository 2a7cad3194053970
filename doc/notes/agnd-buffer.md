# agnd buffer

## Design

A string of twenty equal res_high_po segments (about 13 kohm each, 12.5 uA at typical) sets the level, and the buffer senses the tap named reference, now the eleventh, so agnd sits at 0.55·avdd. Another ratio is one changed connection to another tap, in steps of avdd/20.

The buffer is a two-stage Miller amplifier in unity gain. The first stage is a pMOS pair (w = 100, l = 4, wells on the tail) with a 5 uA tail copied from the ibias diode and an nMOS mirror load (w = 25, l = 10). The second stage is class AB. The nMOS output xmno is driven directly from o1. A replica xmnr takes about a fifth of the nMOS output current out of the 5 uA that xmi0 draws from the pMOS diode xmdp, and the pMOS output xmpo copies xmdp fifteen times. The pMOS output therefore turns down as the nMOS turns up, and the output quiescent current is 17 uA at typical (13 uA at slow_cold, 24 uA at fast_hot). The nMOS side sinks without a set limit and the pMOS side can source fifteen times the 5 uA of xmi0. Miller compensation is 3.2 pF in series with a res_high_po of w = 1, l = 14.

The whole filter loads agnd with -20 to -37 pF up to 1 MHz and with up to -0.5 mS of conductance between 1 and 6 MHz, because the photodiode on iin follows agnd and its current returns through the conveyors. All decoupling (102 pF of cap_mim_m3_1) therefore sits behind a 1 kohm res_high_po and none sits directly on agnd. Below 1.5 MHz the branch keeps the net capacitance near +70 pF, and above it the branch adds about 1 mS, twice the filter's peak negative conductance.

## Results

Schematic. Phase margin in the whole filter from benches/agnd.sp (photodiode of 10 pF, code 16, conveyors with the inner currents scaled by 3/4, KLU solver as in sign-off), all other figures from benches/agnd_block.sp with the bias cell feeding ibias and the eight conveyor ibias diodes on ib0 to ib7. The block load is a fit to the whole filter's admittance at typical. phase_margin_pd15_deg scales it to a 15 pF photodiode and phase_margin_nopd_deg removes it. The loop is measured without opening it (T = H/(1 − H) from a current into the tap). benches/agnd_method_check.sp checks that readout on a two-pole loop and prints 51.90 against a known 51.90 degrees, and 30.66 against 30.66.

| Corner | whole filter PM | crossover (MHz) | block PM | pd15 | nopd | agnd_v | supply_ua | iload_error_mv | zout_ohm_150k | noise_nv_max |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 80.3 | 1.83 | 84.7 | 87.8 | 77.3 | 1.815 | 47.3 | 0.11 | 107.4 | 72.9 |
| slow_cold | 81.0 | 1.37 | 87.8 | 93.8 | 79.0 | 1.649 | 36.3 | 0.64 | 158.4 | 74.0 |
| fast_hot | 77.2 | 2.44 | 76.5 | 57.8 | 73.9 | 1.980 | 65.4 | 0.08 | 75.6 | 73.9 |
| fast_hot_low | 75.9 | 2.33 | 76.3 | 62.6 | 73.0 | 1.650 | 60.7 | 0.09 | 81.5 | 74.5 |
| ss_hot | 85.5 | 1.41 | 89.7 | 96.1 | 80.4 | 1.650 | 43.8 | 0.16 | 156.2 | 79.9 |
| ff_cold | 73.1 | 2.29 | 76.4 | 69.5 | 72.7 | 1.650 | 50.9 | 0.09 | 77.8 | 68.1 |
| sf | 73.9 | 1.67 | 85.3 | 89.4 | 77.7 | 1.650 | 46.4 | 0.11 | 112.1 | 73.8 |
| fs | 81.2 | 1.83 | 83.2 | 86.1 | 75.7 | 1.650 | 44.1 | 0.13 | 113.3 | 72.3 |
| tt_cold | 78.9 | 1.82 | 84.5 | 87.2 | 77.2 | 1.815 | 44.5 | 0.12 | 104.3 | 69.7 |
| tt_hot | 82.2 | 1.84 | 85.3 | 87.7 | 77.7 | 1.815 | 52.9 | 0.10 | 111.7 | 77.8 |

supply_ua includes the divider and the 5 uA taken through ibias. The noise maximum is at 1 kHz at every corner. The divider tap was also moved in the whole filter, on the conveyors before the 3/4 current scaling (ff_cold, sf, slow_cold and ss_hot run):

| Tap | agnd | worst margin | note |
|---|---|---|---|
| 9 | 0.45·avdd | 73.1 | fast_hot run too (76.8) |
| 10 | 0.50·avdd | 73.2 | the operating point at slow_cold does not converge |
| 12 | 0.60·avdd | 71.2 | zout reaches 180 ohm at slow_cold |
| 13 | 0.65·avdd | 30.7 | the pMOS input pair runs out of headroom at 3.0 V |

## Open points

- Noise misses the 50 nV/√Hz budget at 1 kHz (68 to 80 nV/√Hz, down from about 147). The divider gives about 33 nV/√Hz of white floor and the rest is flicker. Loads of w = 50, l = 20 lower the nd pole and cost 15 to 18 degrees in the whole filter.
- zout_ohm_150k misses 100 ohm at every corner but ff_cold and the fast corners, by up to 58 % at slow_cold. It is set by the amplifier (about Cc/(gm1·gm2)), not by the decoupling. In a trial with the former w = 10, l = 4 loads, a Cc of 2.3 pF brought slow_cold to 106 ohm in the whole filter but cut the margin to 67 degrees at fast_hot, so it is not in.
- supply_ua exceeds 50 uA at fast_hot (65.4), fast_hot_low (60.7), tt_hot (52.9) and ff_cold (50.9). All buffer currents follow the reference, which rises by 36 % from typical to fast_hot.
- With a 15 pF photodiode the block margin falls to 57.8 degrees at fast_hot.
- The block testbench reads up to 11 degrees above the whole filter (sf) and within 1 degree of it at the fast corners, because its load is fitted at typical only.
- The buffer cannot follow a tap above 0.6·avdd at 3.0 V, because the pMOS pair and its tail need more than 1.05 V below avdd at slow_cold. The former buffer has the same input stage.
- The whole filter's operating point at 3.0 V and slow_cold is fragile. With the tap at the tenth segment, on the conveyors before the 3/4 scaling, it fails in both ngspice solvers (source stepping stalls near 1.1 V of supply in the filter's own nodes iin and node1), while mirror loads of w = 10, l = 4 or w = 15, l = 6 converge. The former buffer at that tap failed the same way with the Sparse solver.
- With the Sparse solver the whole filter's operating point fails at slow_cold and fast_hot with either buffer. KLU finds it at every corner.
- Every whole-filter operating point and those of agnd_block.sp at slow_cold, ff_cold and sf need ngspice's dynamic gmin stepping. They converge, and none falls back to a transient.
- Mismatch and the large-signal step (±30 uA) have not been run on this version.
