# Schematics in drawn fingers

The kit's g5v0d10v5 models depend on the width of each finger, not only on the total. At tt, L = 1 um and Vsg = 1.1 V, one 170 um pFET carries 39.9 uA where seventeen 10 um fingers carry 45.4 uA. Our schematics wrote every transistor as one wide device, while the layout scripts split it into fingers of their own choosing, so the drawn conveyor was not the circuit that its schematic simulated. The drawn moccii shifted X 228.9 mV above Y against the schematic's 235.2 mV. With the integrators extracted and the node taps simulated from schematics, the taps read that 6 mV as DC, and iout_bp and iout_br carried 0.19 and 0.34 uA with no input at slow_cold (offset_bp_nominal and offset_br_nominal, limit 0.1 uA).

## Change

- Every transistor line in cells/ is one drawn finger: `w=` one finger, `m=` and `mult=` the finger count, and ad, as, pd and ps of one finger in the middle of its row (w times half the 0.31 um strip, and w plus the strip). `m` alone would give the whole device one finger's mismatch, and `mult` alone one finger's current.
- The fingers are the ones the layouts already drew, so every GDS is unchanged (KLayout's LayoutDiff of all ten cells against the layouts before the change found no difference), and LVS of every drawn block still matches.
- scripts/gen_conveyors.py scales a copy by its finger count. Where a scaled copy is no whole count of the base finger, the variant states the finger of the whole matched group (FINGERS): 5.625 um for the input conveyor's p mirrors and cascodes, and 2.335 and 3.335 um for the n mirrors and cascodes of the feedback, tap and low-pass conveyors. A drawn total may then differ from the sized one by up to 0.5 % (six 2.335 um fingers are 14.01 um).
- scripts/gen_integrators.py writes the wide switches of integrator_3 and integrator_2 as 2.4 um fingers.
- The layout scripts no longer choose a finger. layout/conveyor.py and layout/bank.py take each device's finger and count from the netlist and stop where a matched group's fingers differ, a count does not share out over its wells, or m and mult differ.
- The planted faults tap_copy and feedback_mirror type their wrong copy with fingers that make it a whole count, as a drawn copy would be.

## Figures that moved

The conveyor alone, schematic, from `signoff sim signoff/hammer_pole.toml moccii_window moccii_offset --samples 0` before and after the change:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Y-to-X shift (mV), before / after | 235.18 / 228.92 | 261.38 / 253.14 | 192.69 / 188.98 |
| R_x (ohm), before / after | 6523 / 6651 | 6109 / 6241 | 7552 / 7729 |
| smallest window beta, before / after | 0.99008 / 0.99033 | 0.98749 / 0.98748 | 0.98972 / 0.99040 |
| largest window beta, before / after | 0.99897 / 0.99948 | 0.99631 / 0.99723 | 1.0013 / 1.0022 |

The schematic now gives the drawn moccii's window figures to the printed digits (228.92 mV, 6650.8 ohm, beta 0.99033 to 0.99948 at typical). R_x at fast_hot moved past the 7.6 kohm that the conveyor budget row in signoff/pending quoted.

The whole filter, offset bench with no mismatch (`signoff sim signoff/hammer_pole.toml offset --samples 0`, integrators extracted, conveyors from their new schematics):

| Output DC, uA | slow_cold | typical | fast_hot |
|---|---|---|---|
| iout_bp | -0.0035 | -0.0032 | -0.0029 |
| iout_br | -0.0146 | -0.0162 | -0.0202 |

The last sign-off before the change read 0.19 and 0.34 uA at slow_cold. The run with the four conveyor cells simulated from their reduced extractions read the same figures to four digits.
