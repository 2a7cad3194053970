# Drawn resistor read 5 % high

With integrator_1 extracted, the Butterworth shape error at typical rose from 0.26 to 1.54 dB. The drawn 50 kohm resistor is eight straight segments of 19.1 um, as LVS wants, and each res_high_po segment carries its heads: eight segments measured 52.67 kohm against 50.01 kohm for one 152.8 um device (an op run on the kit model at tt, 27 C). LVS does not compare resistor bodies, so only the extracted simulation showed it. A schematic run with integrator_1's resistor lengthened by 5.3 % reproduced 1.02 dB of the error.

Every 50 kohm resistor is now the cell res_50k, eight segments of 18.07 um in series (49.99 kohm at typical), in the schematic as in the layout: the integrators, the taps, the E resistor and the conveyor's compensation resistor. The time-constant ratios and the DC gain, which is a ratio of two such resistors, then hold whether a block is drawn or not.
