# A code write moved the nodes by their DC offset

The capacitor nodes sit one X shift below agnd (the conveyor's Y-to-X offset: 0.23 V at typical, 0.07 to 0.40 V over process). In the signed-off banks an off branch held both plates on its node and an on branch tied its switched plates to agnd, so an off branch held no charge and switching a branch on took the shift times its capacitance from the node. Writing 0 to 31 stepped every node by about 125 mV at typical, and where the shift is 0.40 V by about 208 mV, past the conveyor's window. 15 to 16 stepped about 86 mV. A 31 to 0 write moved nothing.

The codewrite bench timed only 16 to 12 (40.2 us at slow_cold). Written 0 to 31 the output settled in 48.8 us at typical and 61.5 us at slow_cold, past the 50 us that the README told the tester to wait.

## Fix

The switched branches now keep their top plates on agnd, like the fixed units, and switch their bottom plates. An on branch joins them to the node through its switch. An off branch holds them at hold, a net kept at the nodes' DC level by a replica conveyor in the top cell: its Z- pulls its own Y until its X sits at agnd, so hold rests one X shift below agnd, as the nodes do. An off branch therefore already carries its on-state charge, and switching it on moves only the signal's share. The pair of switches shares one diffusion, so the drawn bank kept its floorplan. Its nets changed (all top plates on agnd through the metal 5 spines, the fixed units' bottom plates on the in track, a hold bus).

The replica costs one conveyor (about 35 uA) and one more bias output. A 2.6 pF MIM on hold keeps the replica loop's single pole near 1 MHz, well below the mirror poles, and the off plates only slow it.

The bench now writes each change that matters and reads the codes from the trim pins in both records: 16 to 12, 0 to 31 (every branch switched on) and 15 to 16 (the most significant branch on, the others off). The old check that the two records differ before the write failed for 15 to 16 at fast_hot, where adjacent codes differ by only 15.6 nA, so it was replaced by the check on the pins. On the changed filter (schematic, scratch configuration) the writes settled as follows.

| Write | typical | slow_cold | fast_hot |
|---|---|---|---|
| 16 to 12 | 8.1 us | 11.2 us | 4.9 us |
| 0 to 31 | 25.7 us | 33.8 us | 18.8 us |
| 15 to 16 | 15.2 us | 21.9 us | 6.1 us |

The remaining step is the signal's share of a branch that switches on mid-tone. The row code_write_settling holds all three writes at every corner to at most 50 us.
