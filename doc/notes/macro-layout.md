# The drawn macro

layout/hammer_pole.py draws the whole filter as one macro of 1483.7 x 825.9 um (1.2254 mm2). It places the nine drawn leaves as they are, draws the top-level passives and runs every top-level wire on fixed tracks of one channel, with no router. `make layout` builds build/gds/hammer_pole.gds and the LEF abstract build/lef/hammer_pole.lef, and prints the area, every agnd branch's resistance and the supply straps' resistance. The figures below are from that script and from the macro's sign-off run here on 2026-12-25 (`signoff run signoff/hammer_pole_macro.toml`), and the wiring from `make wiring` on the same layout.

![The macro](../plots/hammer_pole_layout.png)

## Floor plan

- The three integrators sit in one row on top, all drawn the same way up (bank on the left, conveyor on the right), in the order integrator_3, integrator_2, integrator_1 from the left. Their pins are all on metal 3 at their lower edge, at one height.
- The channel runs below them across the whole macro, 59.2 um high.
- The six conveyors and bias hang below the channel upside down, so that their pins face it. bias is at the left end, and from the left follow the low-pass tap, the hold replica with its 36.6 um MIM, tap2, tap1, the input conveyor, the source buffer's quiet filter (the ten-segment string and its 122 um MIM) and the input buffer. Each tap sits near the node it senses, and the input conveyor and the buffer sit at the right, near sum's end.
- The four top-level res_50k sit in the room under their conveyors (the low-pass tap's under bias). Their two lines rise in the gap beside the conveyor.
- agnd sits above integrator_2, integrator_1 and integrator_3's conveyor, whose tops are 125 um lower than integrator_3's bank. Its pins face down, onto a short run above integrator_3's conveyor, and its lines drop to the channel in a 30 um gap between integrator_3 and integrator_2.

The pins are on the boundary. The ADC's side is the left edge, with iout, iout_bp, iout_br and iout_hp on metal 3 and agnd on metal 4, from the top down in the order of `.subckt hammer_pole`. The sensor's side is the right edge, with avdd and avss on metal 4 where the metal 5 straps end, then iin and trim4 to trim0 on metal 3.

## Channel

The channel holds metal 2 tracks of 0.4 um at 1 um pitch, from the top down:

| Tracks | Nets |
|---|---|
| under the metal 5 straps | avdd and avss stacks, from every leaf's supply pins |
| code and integrators' bias | iin, agnd shield, trim4 to trim0, agnd shield, ib_int3 to ib_int1 |
| signal | agnd shield, sum, agnd, node1, agnd, node2, agnd, node3, agnd, hold, agnd |
| outputs | iout, iout_bp, iout_br, iout_hp |
| agnd trunk, 14 um of metal 4 | the conveyors' bias lines and ib_agnd on metal 2 under it |
| local | quiet and the x lines of the four res_50k, side by side |

Each pin comes into the channel on a metal 3 column to its own track, and the script stops if two columns of different nets would touch. An agnd pin's column runs the whole way to the trunk, with via3 cuts along its first 4 um up to a metal 4 riser, as wide as the supply stacks beside it allow.

What this buys:
- sum and every node have an agnd track on either side, so along the channel a node couples to the filter's own ground and not to another node. Where a leaf's pins sit 0.4 um apart, its columns do run side by side for 20 to 30 um (sum beside node2 at integrator_1, beside node3 at integrator_2 and beside node1 at the input conveyor, node1 beside iout_hp). That adds 2.6 to 3.0 fF between sum and each node, 1.6 fF between neighbouring nodes and 1.9 fF from node1 to iout_hp. At 50 kHz 3 fF carries 0.14 nA for 150 mV of node swing.
- The trim lines and the bias currents never run beside sum or a node. An agnd shield lies between the code and the integrators' bias lines and another between those and sum, and each integrator's agnd column stands between its sum column and its bias column. They only cross, which adds 0.17 fF from sum to ib_int1, 0.39 fF to ib_buffer and 0.16 fF to each trim line (from the extraction).
- No top-level metal runs over a bank. The metal 5 straps run over the channel's top only, not over the signal tracks.
- The banks stay in one orientation, so a gradient shifts all three integrators alike.

The LEF abstract obstructs every metal over the whole macro, except each pin on its own layer with 0.3 um clear on either side along its edge, so that a chip's router reaches the pins from outside. It gives the gate area behind each pin (ANTENNAGATEAREA, from the schematics: 4.5 um2 on each trim bit, 550 um2 on agnd) and no diffusion areas.

The supplies come in on two metal 5 straps, 6 um wide, fed at the sensor's side only through nine via4 cuts each. A strap is 9.9 ohm end to end at 85 C in the kit's high-resistance corner, so the leaves at the far end see a few millivolts of drop on each supply, which no run simulates (only capacitance is extracted).

## Wiring against the plan's budgets

What the macro's extraction adds to each net beyond the leaves' own extractions (`make wiring`), every capacitor on the net:

| Net | Added (fF) | Budget (fF) |
|---|---|---|
| sum | 156 | 500 |
| node1 | 81 | 200 |
| node2 | 104 | 200 |
| node3 | 108 | 200 |
| iin | 28 | |
| hold | 160 | |
| iout, iout_bp, iout_br, iout_hp | 36, 106, 148, 120 | |
| agnd | 1900 | |

Most of each addition is to agnd (123 of sum's 156 fF, 59 to 85 fF of each node's). These figures are the wire loads of signoff/hammer_pole.toml's benches (benches/wire_loads.spice), lumped to avss, in place of the earlier estimates (0.3 pF on sum, 0.1 pF on each node).

## agnd branches

The script takes each branch from agnd's buffer to the block: down the buffer's own agnd column and its metal 4 strap from the top output row to agnd's pin (0.84 ohm), the pin band and the 12 um line down the gap, along the trunk, then the pin's riser and via3 cuts. It uses the sheet and via resistance of the kit's high-resistance corner, raised from the metal models' 30 C to 85 C by the kit's own coefficients (metal 3 and 4 0.064 ohm per square, via2 and via3 7.3 ohm a cut). Every branch is within the 10 ohm budget:

| Branch | ohm at 85 C |
|---|---|
| integrator_1 (farthest) | 8.89 |
| res_50k of the low-pass tap | 8.28 |
| input buffer, res_50k of tap1 and of the hold replica | 7.72, 7.73, 7.62 |
| integrator_2, integrator_3 | 7.08, 6.45 |
| quiet-level string | 6.99 |
| conveyors below the channel | 4.7 to 6.3 |
| hold capacitor | 4.56 |

The receiving leaves' own agnd metal is not counted. A branch of 8.9 ohm carrying 20 uA moves an output by about 4 nA, as the plan reckons.

## Area

The macro is 1.2254 mm2 against 0.9467 mm2 for the leaves' boxes, 29.4 % over them, and the plan allows 15 %. The aspect ratio is 1.80, within 2. The budget is missed and kept in signoff/pending (macro_budgets). The leaves do not tile. agnd is one row of five 160 um decoupling MIMs, 1036 um long, and fits only above the shorter integrators. The conveyor row is as high as the tallest conveyor (267 um), while bias is 157 um and four conveyors are 222 to 228 um. The room left over is about 35,000 um2 above integrator_3's bank, the room under the shorter conveyors and bias, and the channel itself (about 88,000 um2). Meeting 15 % would take leaves drawn for the floor plan, for example agnd's decoupling in two rows beside its buffer, and integrator_3's bank drawn as wide and low as integrator_2's.

## Sign-off of the macro

In the run above, DRC found no error in KLayout's deck or in Magic's full rules, LVS matched the macro against cells/hammer_pole.spice with its leaves, and the LEF check passed. The trimmed cutoff on the whole extracted macro, reduced by layout/reduce.py with every wiring capacitor kept, was:

| Corner | Mid-code cutoff (kHz) | Code | Trimmed cutoff (kHz) | Error | Spare codes |
|---|---|---|---|---|---|
| typical | 46.87 | 13 | 50.52 | 1.05 % | 13 |
| slow_cold | 36.65 | 5 | 49.97 | 0.06 % | 5 |
| fast_hot | 62.18 | 26 | 50.09 | 0.18 % | 5 |

The planted fault macro_trim_bit, which leaves integrator_3's trim2 pin without its column, failed LVS and was caught.

## Met on the way

- A res_50k drawn with its a head towards the bias side put the a line's metal 2 jog across the b head's via stack, and shorted the low-pass tap's x to agnd. The hold capacitor's bottom-plate tab also reached tap2's x line. LVS found both as two missing resistors. The low-pass tap's resistor is now mirrored, and the tap2 line sits clear of the tab.
- The string's dummy strips, shorted end to end but tied to nothing, left two floating nets, and ngspice found no operating point of the extracted macro (singular matrix). Each dummy is now tied to the free end of its neighbouring segment.
- Magic wrote one dummy's source perimeter as 6.2388k, which layout/reduce.py could not read. It now reads SPICE scale suffixes.
- The first LEF abstract obstructed each metal over the whole macro, pins included, so a router would have found no way into any pin. Each pin is now cut out of its own layer's obstruction.
- The first agnd figures started at agnd's pin and left out the buffer's own 1.2 um metal 3 column from its output rows, about 3.7 ohm. A metal 4 strap over that column (layout/agnd.py) brings it to 0.84 ohm, and the script now counts it.
