# Operating point of the whole filter at code 31

The ac bench with the code pins at 31 found no operating point at fast_hot. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the last near 0.75 V of supply. Codes 0 to 30 converged at the same corner, and so did code 31 at typical and slow_cold. Since the fast_hot pick is 26 and mismatch moves it, a user's deck near the top of the range could not run.

The cause was the drawn conveyor of integrator_1, not the bank. Its six pMOS cascodes were drawn as 226 fingers of 0.98 um, and with every filter bench simulating integrator_1 extracted, the whole filter's operating point became a numerical struggle at every code. Code 31 at fast_hot was where it first failed outright.

## What the runs showed

Unless stated otherwise, the runs below are the ac bench's deck at fast_hot with its analyses replaced by `op`, run by hand with the sign-off's header and netlist (integrator_1 extracted). None of them loosened a solver option for the result. gmin and gshunt were changed only to probe the failure.

The circuit itself is healthy at code 31:
- A transient that writes code 30 to 31 settles to node voltages equal to code 30's within 0.1 mV (node 1 at 1.7922 V, node 2 at 1.7885 V, node 3 at 1.7896 V, agnd at 1.9799 V). A supply ramp from 0 V at code 31 reaches the same point by 100 us.
- With that state as a nodeset, `op` at code 31 converges at once, without any stepping. No node lies outside the rails, so no junction is forward-biased. The off switches conduct 1.4e-20 S.
- Sparse 1.3 fails as KLU does, and a gshunt of 1e-12 S does not help, so no node lacks a DC path.

Before the fix no code converged easily. At fast_hot every code from 0 to 30 needed true gmin stepping after dynamic gmin stepping had failed, 10 to 17 s per code. Whether true gmin stepping got through depended on small details:

| Change at code 31, fast_hot | Operating point |
|---|---|
| none | fails |
| 3.0 or 3.3 V at 85 C, or 27 C at 3.0 to 3.6 V | found |
| 84.5 or 85.5 C, 3.59 or 3.61 V | fails |
| bit 0 at 31 in integrator_1 only, the others at 30 | found |
| the same in integrator_2 only, or integrator_3 only | fails |
| off switches of integrator_2 and integrator_3 removed | found |
| their bodies on the node | found |
| their gates on avss, their junction areas zero, drain and source swapped, or 0.42 um wide, or 0.6 or 1 um long | fails |

No property of the bank picks out code 31 here. With gmin held at 3e-7 S, true gmin stepping still reached a point in which node 3 sat at 3.28 V at code 31 and at 2.43 V at code 30, and it failed between 3e-7 and 2e-7 S. Above a Y of about 2.75 V at fast_hot the conveyor's X falls as Y rises, because the pMOS follower cuts off and takes the current of bias_n with it. With bias_n fed separately in every schematic conveyor the fold was gone, yet code 31 still failed (the extracted conveyor kept its own), so the fold alone is not the cause. It lies outside the window and was left as it is.

The schematic integrator_1 in place of the extracted one converged by dynamic gmin stepping in about 2 s at codes 0, 16, 30 and 31. Mixing the two located the cause:

| integrator_1 at code 31, fast_hot | Operating point |
|---|---|
| extracted bank, schematic conveyor and resistor | found by dynamic gmin |
| extracted conveyor, schematic bank | fails |
| extracted, without wiring capacitors, without dummies, or with the schematic's junction areas | fails |
| extracted, the 226 pMOS cascode fingers merged into one device each | found by dynamic gmin |
| extracted, the other 180 conveyor fingers merged | found by true gmin |
| extracted, the cascodes as one device each with nf = 46, 61, 23, 23, 46, 27 | found by dynamic gmin |
| schematic, with its cascodes split into 226 fingers of 0.98 um | needs true gmin |

The nf run keeps the fingers' narrow-width behaviour: at fast_hot a 0.98 um finger carries four to thirteen times the current per um of a 45 um device below 0.9 V of Vsg. Its operating point lies within 3 mV of the extracted one on casc_p and within 0.01 mV on the filter's nodes. The count of device instances, not their physics, decides whether Newton finds the point. We did not trace further how ngspice's stepping loses its way.

## Cause

layout/conveyor.py draws the devices of a group with one shared finger width. The cascode group held the five output cascodes (45, 60, 22.5, 22.5 and 45 um) and the replica diode xmpcr. When xmpcr was widened from 22.5 to 26.5 um for the 4.25 uA conveyor, 0.98 um became the widest finger that splits all six within 0.5 %, so the row went from fingers of 7.5 um to 226 fingers of 0.98 um. The extraction gives each finger its own transistor. The code-write bench's operating point began to fail at all three corners with the same change, and the note "Operating point of the whole filter at some codes" put that down to its B-source drivers. We did not run those drivers again with the new row.

## Fix

xmpcr now forms a group of its own in the cascode row. The output cascodes take 7.5 um fingers (6, 8, 3, 3 and 6) and xmpcr three fingers of 8.835 um, 29 fingers in all. No device of any netlist changed. The drawn cascodes are now in the same model bin (7 to 15 um) as each other, no longer in the narrowest one, which brings casc_p 86 mV lower, nearer the schematic's wide devices.

| integrator_1, drawn | Before | After |
|---|---|---|
| pMOS cascode fingers | 226 of 0.98 um | 26 of 7.5 um, 3 of 8.835 um |
| area (pex figure) | 122,240 um² | 109,395 um² |
| wiring capacitance on the node, on X | 0.56 pF, 0.16 pF | 0.56 pF, 0.16 pF |
| wiring capacitance on outp, on fb | 0.17 pF, 0.18 pF | 0.07 pF, 0.07 pF |

DRC, LVS and pex of integrator_1 pass (`signoff run signoff/integrator_1.toml --only drc,lvs,pex`). The estimated wire loads of integrator_2 and integrator_3 scale with the node's 0.55 pF, which did not move.

## The op_codes bench

benches/op_codes.py runs the whole filter with the photodiode and ADC stand-in of every filter bench, and finds its operating point at all 32 codes from one load of the filter. Each code pin is driven by its own source through 1 kohm, and the loop alters the five sources and runs op, with no reset. ngspice's op starts every device from its initial junction values, not from the last solution, so each code is still solved from scratch. A failed op can leave ngspice's gmin on every node for the later ops of the same load, so the codes after a failed one are run again in a fresh load. A failed operating point is counted and its code named in the log. The run fails if ngspice cannot run, if a code is missing from the log, if a value is garbled, or if any other error appears. The project row op_every_code allows no failure at any corner. The bench also prints the X port furthest from agnd over the converged codes.

We compared the two loops at typical on signoff/hammer_pole.toml (integrator_1 to integrator_3 extracted, `signoff sim signoff/hammer_pole.toml op_codes --corner typical`). Both found all 32 codes, and both read x_dc_worst_mv 5.5364 at code 31. Code by code the X ports and agnd agree within 7.7 nV, and exactly at code 0, where both loads start. The difference comes from the pin drive (independent sources in place of code_pins' controlled sources), not from the order of the codes: codes 28, 16 and 13, run in that order in a fresh load, read the same values as in the loop to all ten printed digits.

The saving is small. The old loop took 585 s of CPU time (user and system) and the new one 525 s, both while other simulations shared the machine. Loading the filter costs about 4 s of each code's 16 s, and the rest is the op itself, which takes about 3,000 Newton iterations of dynamic gmin stepping at every code.

| Corner | Before: failures | Before: stepping | After: failures | After: stepping | After: run time |
|---|---|---|---|---|---|
| typical | 0 | true gmin at all 32 codes | 0 | dynamic gmin at all 32 codes | 164 s |
| slow_cold | 0 | true gmin at all 32 codes | 0 | dynamic gmin at 30 codes, true gmin at 23 and 31 | 171 s |
| fast_hot | 1 (code 31) | true gmin at 31 codes | 0 | dynamic gmin at all 32 codes | 115 s |

Both sets are `signoff sim signoff/hammer_pole.toml op_codes --corner CORNER --samples 0`, one corner at a time, integrator_1 extracted. Before the fix a corner took 295 to 455 s, partly while another sign-off shared the machine. After it, the ac bench at code 31 at fast_hot converges by dynamic gmin stepping and reads x_dc_max_mv 3.40, dc_gain_db -0.002, shape_error_db 0.084, cutoff_khz 44.378 and stopband_db 45.2.

At slow_cold codes 23 and 31 still take true gmin stepping. The conveyor's other 180 fingers (n mirrors of 2.335 um, n cascodes of 3.335 um) may play a part, as their merged run above suggests, but every code converges and we left them as drawn.

The trim bench at typical with the new row (`signoff sim`, no mismatch) reads a mid-code cutoff of 46.641 kHz, picks code 13 as before and trims to 0.35 % from 50 kHz. The other benches were not run again.

In the operating point at code 31 at fast_hot, the mirror drains of integrator_1's conveyor now sit 12.7 mV (zp1_p) below drain_p, against 11.4 mV before and 8.9 mV in the schematic conveyors. A 0.2 V miss gave 40 nA of offset, so this 1.3 mV is negligible.

## The top-plate bank

The cause lies in the conveyor's drawing, not in the switches, so it and the fix hold unchanged when the banks switch their top plates. A replica conveyor drawn by the same script for the net `hold` gets the same 29 cascode fingers. Which code failed depended on details of the stepping path, and the new bank moves other devices onto the nodes, so a corner that is still marginal may fail at another code. The op_codes bench runs every code unchanged on the new bank and will show it.

After the merge with the changed banks (bottom plates switched, off branches held at `hold`), the op_codes bench was run at the three corners in one call (`signoff sim signoff/hammer_pole.toml op_codes --samples 0 -j 3`, integrator_1 extracted from the redrawn layout, whose pex area figure is now 109,390 um²). No code failed at any corner. The X port furthest from agnd read 5.53 mV at typical, 7.14 mV at slow_cold and 3.40 mV at fast_hot, each at code 31. The run took 4 min 47 s of wall time for the three corners together.
