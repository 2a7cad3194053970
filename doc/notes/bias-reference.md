# Bias reference

## Design

The reference is a beta multiplier. xm1 and xm2 (eight times wider) run in weak inversion, and xm2 sits in an isolated p-well with its body on its source, so the 23.6 kohm res_high_po resistor carries n·UT·ln(8). The thick-oxide nfet has a slope factor near 2.2 (gm/Id stays at 17 to 18.5 per volt from 10 nA to 5 uA at W/L = 50), so the resistor drop is about 115 mV rather than the 75 mV that n = 1.4 would give. The current follows the resistor and temperature, which is what the conveyors' X resistance needs.

A pMOS copy feeds a low-voltage cascode reference (xm5, xm5c, xm5r), and every output is a copy of it with its own cascode. The bottom devices sit at about 0.3 V, so an output stays in saturation down to about 0.5 V.

The start-up is a two-stage current comparator. While the core is dead, the off device xml leaks sense low, xmu holds kick high and xms pulls vbp down. Once the core runs, xmp lifts sense to avdd, xmu turns off and xmg pulls kick to avss. Every start-up device then sits at zero drain voltage or zero gate drive. At typical they carry a few pA, and at fast_hot at most 0.13 nA.

| Pin | Direction | Function |
|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V |
| ib0 .. ib7 | sink | 5 uA at typical into a conveyor's ibias diode |
| iba | sink | 5 uA at typical into the agnd buffer's ibias diode |

## Results

Schematic, benches/startup.sp (settle_us, iref_ua), supply ramp from 0 V in 10 us, every output loaded by a pMOS diode (w = 8, l = 2) to avdd. settle_us is timed against a working point solved from .nodeset, and iref_ua is the current at 300 us.

| Corner | settle_us | iref_ua | settle_us, xms removed |
|---|---|---|---|
| typical | 10.13 | 4.99 | 300 |
| slow_cold | 10.19 | 4.03 | 300 |
| fast_hot | 10.07 | 6.78 | 158.8 |
| fast_hot_low | 10.05 | 6.65 | 254.2 |
| ss_hot | 10.13 | 5.04 | 300 |
| ff_cold | 10.09 | 5.31 | 300 |
| sf | 10.11 | 4.93 | 300 |
| fs | 10.13 | 4.95 | 300 |
| tt_cold | 10.15 | 4.61 | 300 |
| tt_hot | 10.10 | 5.76 | 300 |

The reference settles as soon as the ramp ends at every corner. With xms removed the core stays dead through the ramp, and the bench prints the whole run time of 300 us where it never settles. At fast_hot and fast_hot_low, leakage alone restarts the weak-inversion core after 159 and 254 us. That is still a failing settle_us, but it is not a dead reference for the whole run.

Checks run once in scratch decks outside the project, at all ten corners:
- An operating point started from the dead state (vbn at 0 V, vbp at avdd) lands on the working point, with and without xms. In a DC solution the dead state is not held, because the weak-inversion loop gain stays near 8 down to leakage levels.
- The current of iba, swept by a voltage source, moves by at most 0.026 % for pin voltages from 1.0 V to avdd − 0.9 V. The nine outputs are identical in the schematic.
- The settling measurement was fed known currents in place of the cell (overshoot to 5.3 uA, undershoot to 4.5 uA, a current that never reaches the band, and a dead cell). It printed 60.65 us (60.67 us expected) and 81.59 us (81.6 us expected), then 300 us, and it stopped with an error for the dead cell.

The supply moves the current by about 2 % from 3.0 to 3.6 V, because the core has no cascodes. Mismatch has not been run.
