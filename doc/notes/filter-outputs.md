# The four outputs pulled apart by the conveyors' mirror lag

The band-pass, band-reject and high-pass outputs share the low-pass's denominator, so with ideal conveyors the band-pass centre, the notch and the high-pass corner all sit on the trimmed cutoff. The first cut put them apart, at every corner.

## First cut

The trim bench at each corner's own pick (`signoff sim signoff/hammer_pole.toml trim --samples 0 -j 3`, integrator_1 to integrator_3 extracted, the other blocks as schematics):

| Corner | code | low-pass cutoff | band-pass centre | notch | notch depth | high-pass corner |
|---|---|---|---|---|---|---|
| typical | 11 | 50.53 kHz | 51.18 kHz | 49.23 kHz | 30.5 dB | 48.20 kHz |
| slow_cold | 3 | 49.73 kHz | 50.75 kHz | 48.55 kHz | 29.7 dB | 47.54 kHz |
| fast_hot | 24 | 50.33 kHz | 50.72 kHz | 49.05 kHz | 31.7 dB | 48.07 kHz |

The high-pass corner missed its 3 % at every corner (3.6 to 4.9 % low), and the notch depth missed 30 dB at slow_cold. The filter model, built from the same corner's block runs, agreed with these within 0.3 %.

## Cause

The model was run with parts of it made ideal (a scratch script on the block runs of the typical trim run). With every conveyor's output poles removed, the outputs moved by 2 to 5 % against the low-pass cutoff, while the X resistances, the output and input loads and the exact copy gains moved them by 0.1 % or less. The Z mirrors' poles sit near 2 MHz, not at the 5 to 10 MHz that the plan assumed: the mirror gates carry the large devices that the offset needs. Their lag in the loop, mostly at the input conveyor's and the integrators' forward copies, changes the denominator in a way that no single time-constant ratio undoes. integrator_3's extra fixed units had been chosen for the low-pass shape alone, which hid it.

## Attempts

1. More fixed units on integrator_3, 4, 10 and 12 against the 8 in use (transistors, typical). 12 put the high-pass corner and the notch right (0.4 % and 0.3 %, 36 dB) but the band-pass centre 4.6 % high and the low-pass shape error at 0.60 dB. The outputs spread by about 5.5 % between band-pass and high-pass whatever the count.
2. Time-constant ratios in the model: integrator_2 up 9 % and integrator_3 up 3 % met every row at the three corners, but with the low-pass shape error near 0.77 dB at slow_cold and a notch of about 40 dB.
3. Phase lead. A resistor between a node and its bank gives the node a zero at 1/(R·C) that cancels part of the lag. A search in the model over the lead of each node put the best at about 140 ns on node 1 and 20 ns on node 2, none on node 3. At the three corners it gave the band-pass centre within 1.3 %, the notch within 1.1 % at 46 to 65 dB, the high-pass corner within 0.4 % and the low-pass shape error at most 0.26 dB.

## Fix

Attempt 3 is built. integrator_1 has a 5 kohm res_high_po (w = 2, l = 27.5) between its node and its bank, integrator_2 a 0.36 kohm one (w = 2, l = 2.4), and integrator_3 none (scripts/gen_integrators.py). With every block as its schematic the trim bench then read at the three corners (`--schematic`): band-pass centre within 2.2 %, Q within 2.5 %, notch within 0.8 % at 40.9 to 50.5 dB, high-pass corner within 1.7 %, gains at 500 kHz within 0.64 dB, and the low-pass shape error at most 0.38 dB. The resistors' thermal noise adds about 0.16 pA/rtHz at integrator_1's output, which the noise estimate leaves out.

With the lead resistors drawn and the three integrators extracted, the clean-clone sign-off read at the three corners: band-pass centre within 1.85 % of 50 kHz (typical), Q within 1.5 %, peak within 0.10 dB, notch within 1.05 % (fast_hot) and at least 48.1 dB deep (36.5 dB at worst over 30 mismatch samples), high-pass corner within 0.85 %, gains at 500 kHz within 0.58 dB, and the low-pass shape error at most 0.24 dB. The model's band-pass centre and notch lay within 0.13 and 0.30 % of the transistors'.
