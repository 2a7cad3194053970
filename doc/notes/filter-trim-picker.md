# Trim picker at a low code

At the ff_high_passives crossing the picker chose code 4 from a 37.1 kHz mid-code cutoff and the trimmed cutoff landed 2.96 % high, close to the 3 % limit. The picker scaled the cutoff as 1/(28 + 0.7 + code), taking 0.7 units for the node parasitics.

The conveyors' fixed poles (the alpha poles and the iin pole) raise the cutoff by a share that grows with the cutoff itself. Fitted to the mid-code and trimmed cutoffs at typical, slow_cold and fast_hot, this reads as between -0.7 and -1.6 units of parasitic capacitance.

The benches now pick with -1 unit (FILTER_PARASITIC_UNITS in model/trim.py). The same crossing then picked code 5 and landed 0.20 % away, and the worst trimmed error at the sign-off corners is 0.76 %.
