# The drawn macro

layout/hammer_pole.py draws the whole filter as one macro of 1483.7 x 820.1 um (1.2168 mm2). It places the nine drawn leaves as they are, draws the top-level passives and runs every top-level wire on fixed tracks of one channel, with no router. `make layout` builds build/gds/hammer_pole.gds and the LEF abstract build/lef/hammer_pole.lef, and prints the area and every agnd branch's resistance. The figures below are from that script and from the macro's sign-off run here on 2026-12-25 (`signoff run signoff/hammer_pole_macro.toml`), and the wiring from `make wiring` on the same layout.

![The macro](../plots/hammer_pole_layout.png)

## Floor plan

- The three integrators sit in one row on top, all drawn the same way up (bank on the left, conveyor on the right), in the order integrator_3, integrator_2, integrator_1 from the left. Their pins are all on metal 3 at their lower edge, at one height.
- The channel runs below them across the whole macro, 53.4 um high.
- The six conveyors and bias hang below the channel upside down, so that their pins face it. bias is at the left end, and from the left follow the low-pass tap, the hold replica with its 36.6 um MIM, tap2, tap1, the input conveyor, the source buffer's quiet filter (the ten-segment string and its 122 um MIM) and the input buffer. Each tap sits near the node it senses, and the input conveyor and the buffer sit at the right, near sum's end.
- The four top-level res_50k sit in the room under their conveyors (the low-pass tap's under bias). Their two lines rise in the gap beside the conveyor.
- agnd sits above integrator_2, integrator_1 and integrator_3's conveyor, whose tops are 125 um lower than integrator_3's bank. Its pins face down, onto a short run above integrator_3's conveyor, and its lines drop to the channel in a 30 um gap between integrator_3 and integrator_2.

The pins are on the boundary. The ADC's side is the left edge, with iout, iout_bp, iout_br and iout_hp on metal 3 and agnd on metal 4, from the top down in the order of `.subckt hammer_pole`. The sensor's side is the right edge, with avdd and avss on metal 4 where the metal 5 straps end, then iin and trim4 to trim0 on metal 3.

## Channel

The channel holds metal 2 tracks of 0.4 um at 1 um pitch, from the top down:

| Tracks | Nets |
|---|---|
| under the metal 5 straps | avdd and avss stacks, from every leaf's supply pins |
| code and integrators' bias | iin, agnd shield, trim4 to trim0, ib_int3 to ib_int1 |
| signal | agnd shield, sum, agnd, node1, agnd, node2, agnd, node3, agnd, hold, agnd |
| outputs | iout, iout_bp, iout_br, iout_hp |
| agnd trunk, 14 um of metal 4 | the conveyors' bias lines and ib_agnd on metal 2 under it |
| local | quiet and the x lines of the four res_50k, side by side |

Each pin comes into the channel on a metal 3 column to its own track, and the script stops if two columns of different nets would touch. An agnd pin leaves its column after 4 um through via3 cuts and runs on a metal 4 riser to the trunk, as wide as the supply stacks beside it allow.

What this buys:
- sum and every node have an agnd track on either side, so a node couples to the filter's own ground and not to another node (1.3 to 1.4 fF added between neighbouring nodes, 2.2 to 3.0 fF between sum and a node).
- The trim lines and the bias currents never run beside sum or a node. The agnd shield between ib_int1 and sum separates them, and they only cross (0.95 fF added from sum to ib_int1 and 0.2 fF to each trim line, from the extraction).
- No top-level metal runs over a bank. The metal 5 straps run over the channel's top only, not over the signal tracks.
- The banks stay in one orientation, so a gradient shifts all three integrators alike.

## Wiring against the plan's budgets

What the macro's extraction adds to each net beyond the leaves' own extractions (`make wiring`), every capacitor on the net:

| Net | Added (fF) | Budget (fF) |
|---|---|---|
| sum | 149 | 500 |
| node1 | 80 | 200 |
| node2 | 102 | 200 |
| node3 | 106 | 200 |
| iin | 28 | |
| hold | 158 | |
| iout, iout_bp, iout_br, iout_hp | 36, 106, 148, 120 | |
| agnd | 1700 | |

Most of each addition is to the agnd shields (114 of sum's 149 fF, 59 to 83 fF of each node's). These figures are the wire loads of signoff/hammer_pole.toml's benches (benches/wire_loads.spice), lumped to avss, in place of the earlier estimates (0.3 pF on sum, 0.1 pF on each node).

## agnd branches

The script takes each branch from agnd's pin band, down the gap line and along the trunk to the pin's riser and via3 cuts, with the sheet and via resistance of the kit's high-resistance corner raised to 85 C by the kit's own temperature coefficients (metal 3 and 4 0.0641 ohm per square, via2 and via3 7.3 ohm a cut). Every branch is within the 10 ohm budget:

| Branch | ohm at 85 C |
|---|---|
| res_50k of the low-pass tap (farthest) | 9.27 |
| res_50k of tap1 and the hold replica | 8.71 and 8.60 |
| integrator_1 | 7.94 |
| input buffer | 6.95 |
| integrator_2, integrator_3 | 6.11, 5.48 |
| quiet-level string | 6.20 |
| conveyors below the channel | 3.9 to 5.5 |
| hold capacitor | 3.74 |

The leaves' own agnd metal is not counted. A branch of 9.3 ohm carrying 20 uA moves an output by about 4 nA, as the plan reckons.

## Area

The macro is 1.2168 mm2 against 0.9467 mm2 for the leaves' boxes, 28.5 % over them, and the plan allows 15 %. The aspect ratio is 1.81, within 2. The budget is missed and kept in signoff/pending (macro_budgets). The leaves do not tile. agnd is one row of five 160 um decoupling MIMs, 1036 um long, and fits only above the two shorter integrators. The conveyor row is as high as the tallest conveyor (267 um), while bias is 157 um and four conveyors are 222 to 228 um. The room left over is about 35,000 um2 above integrator_3's bank, the room under the shorter conveyors and bias, and the channel itself (about 80,000 um2). Meeting 15 % would take leaves drawn for the floor plan, for example agnd's decoupling in two rows beside its buffer, and integrator_3's bank drawn as wide and low as integrator_2's.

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
