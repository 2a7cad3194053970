# Trim range centred on the drawn conveyors

The 28 fixed units of integrator_1 (56 and 120 in the other banks) were chosen while the conveyor's X resistance was planned at 4 to 5 kohm. The drawn conveyor's R_x is 6.2 to 7.7 kohm, which adds to every integrator's resistance, and the extracted conveyors add capacitance on the nodes. Both lower the cutoff at every code, so the picked codes sat low in the range. With the schematics in drawn fingers and every conveyor and integrator simulated from its reduced extraction, the trim bench (`signoff sim signoff/hammer_pole.toml trim --samples 0`) picked code 2 at slow_cold, 10 at typical and 23 at fast_hot: 2 and 8 codes to spare. The slow corner met the locked trim_range row (at least 2) with no margin, and the drawn macro's wiring would only lower it further.

## Fix

At 50 kHz the total capacitance on each node is fixed by the resistor, so taking fixed units out raises the picked code by the same count and leaves the step at the picked code, and the quantization error, where they were. The spare codes were 2 and 8, so moving every pick up by three gives 5 and 5.

- integrator_1 has 25 fixed units, integrator_2 50 and integrator_3 108 (4 × 25 plus its eight extra units).
- integrator_1's hand-placed array gives its four corner sites to dummies, and its odd fixed unit sits on the centre quad's diagonal opposite bit 0. integrator_2 and integrator_3 are placed by the same centring code as before (50 is 4n + 2, so fixed units and bit 0 share the split centre group).
- The tester's picker takes the fixed count from model/trim.py (FILTER_FIXED_UNITS), and its tests follow it.
- A project row, spare_codes, asks for at least four codes to spare at every corner.

## Result

Trim bench, same configuration, after the change:

| Corner | f at code 16 | Picked code | Spare codes | Trimmed cutoff error |
|---|---|---|---|---|
| slow_cold | 36.67 kHz | 5 | 5 | 0.02 % |
| typical | 46.90 kHz | 13 | 13 | 1.11 % |
| fast_hot | 62.22 kHz | 26 | 5 | 0.24 % |

LVS of the three integrators matches after the change. bias and agnd were still schematics in this run.
