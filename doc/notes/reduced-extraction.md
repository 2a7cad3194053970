# Reduced extraction of the drawn blocks

Magic's extraction of a drawn block carries every finger as a transistor of its own, so a drawn
conveyor has 206 to 247 transistors against the 41 of its schematic. `layout/reduce.py` reads
Magic's netlist (build/extracted/CELL.spice, from `signoff extract`) and writes one with the
parallel fingers merged (build/reduced/CELL.spice). `make extracted` does both for every drawn
block, with the configuration that lists it. Neither netlist is committed.

## What is merged

- Transistors in parallel become one device when the model, w, l, gate and bulk agree and the
  two channel nets are the same in either order. The device is written as one finger with
  `m=N mult=N`, and ad, as, pd and ps are the mean over its fingers.
- The device keeps the drain and source of its first finger. A finger drawn the other way round
  gives its ad and pd to the device's source and its as and ps to the drain.
- A transistor whose four terminals sit on one net (a row-end dummy) is dropped.
- MIM units (cap_mim_m3_1) merge when w, l and both plates agree, top plate first, and are
  written with `m=N mf=N`. The bank's ring of dummy units, with both plates on agnd, is merged
  like any other group and kept.
- Wiring capacitors, resistors (shorted dummy segments included), the .subckt line and the port
  order are copied unchanged.

The areas are the mean, not the sum, because ngspice's `m` copies the whole device with its
junctions. Summed areas would count each junction N times, seventeen times on the drain of a
17-finger pFET. `mf` is given on the MIM units because the kit's model scales
their mismatch by mf, not mult. The kit's netgen setup ignores ad, as, pd, ps and mult, so LVS
sees none of these.

Magic writes every transistor as `ad pd as ps w l`, every MIM unit as `l w` and no continuation
lines in any of the nine blocks. The script reads parameters by name and joins `+` lines anyway.
It stops with a message and a non-zero exit on a missing or empty file, a subcircuit without
devices, an element letter other than X and C, an unknown kit model, a device without w or l,
a parameter it does not expect or a value that is not a number.

## Instance counts

From `make extracted` on the present layouts (14 s of wall time with -j3, Magic's netlists included). Transistors and MIM units are instance lines,
before and after the reduction.

| Block | Transistors | Shorted dummies | Transistors after | MIM units | MIM units after | Wiring capacitors |
|---|---|---|---|---|---|---|
| moccii | 206 | 22 | 39 | 1 | 1 | 370 |
| moccii_input | 243 | 26 | 43 | 1 | 1 | 434 |
| moccii_tap | 207 | 22 | 39 | 1 | 1 | 370 |
| moccii_lowpass | 247 | 30 | 39 | 1 | 1 | 370 |
| integrator_1 | 265 | 26 | 69 | 101 | 8 | 527 |
| integrator_2 | 267 | 26 | 69 | 169 | 8 | 530 |
| integrator_3 | 273 | 26 | 69 | 325 | 8 | 530 |
| bias | 176 | 8 | 34 | 3 | 3 | 294 |
| agnd | 97 | 10 | 13 | 7 | 3 | 116 |

In every block the sum of m over the reduced transistors equals the fingers that are not
dummies, the sum of m over the MIM units equals the units, and the wiring capacitance on every
net is the same as in Magic's netlist.

## Conveyor window on the reduced moccii

We ran the window bench of signoff/conveyors.toml at typical (`signoff sim signoff/conveyors.toml
moccii_window --corner typical`) as committed, and again from a copy of that configuration under
build/ that gives moccii `extracted = "build/reduced/moccii.spice"`. signoff accepted the reduced
netlist against the schematic and Magic's capacitance, although the schematic still carries one
wide device per transistor, and ran the bench on it. Both come from the extracted layout of
moccii (and of its res_50k load).

| Figure | Magic's netlist | Reduced |
|---|---|---|
| X shift over Y (mV) | 228.916 | 228.916 |
| R_x (ohm) | 6650.78 | 6650.78 |
| X tracking error over the window (mV) | 1.56554 | 1.56554 |
| beta min | 0.990328 | 0.990328 |
| beta max | 0.999481 | 0.999481 |
| alpha error (%) | 0.299761 | 0.299761 |
| Iy (nA) | 0 | 0 |
| CPU time, user + sys, first run (s) | 20.8 | 5.8 |
| CPU time, user + sys, second run (s) | 25.5 | 7.4 |

The figures agree to every digit that the bench prints. The CPU time is that of the whole
`signoff sim` command, extraction and the schematic match included, on a machine shared with
other runs. The ngspice run alone took about 18 s of wall time on Magic's netlist and 3 s on
the reduced one. The other corners were not run.

## Z+ current gain over frequency

A deck built from the window bench sets Y at the same operating centre (X at agnd, three
steps), drives Y with an ac source and takes alpha as the zp1 current over the current into the
50 kohm X load (the res_50k schematic), from 1 kHz to 100 MHz at 20 points a decade, at tt, 3.3 V
and 27 C. It was run with Magic's moccii netlist and with the reduced one. The deck stayed in
build/ and is not committed.

| | Magic's netlist | Reduced |
|---|---|---|
| alpha at 1 kHz | -0.0152 dB | -0.0152 dB |
| alpha -3 dB frequency | 5.293 MHz | 5.293 MHz |
| largest difference to 100 MHz | | 0.00033 dB, 0.0012 deg (at 100 MHz) |
| ngspice CPU time, kit loading included (s) | 7.4 | 4.3 |

To show that the comparison sees junction area, the same deck was run on the reduced netlist
with ad, as, pd and ps multiplied by m (the summed areas). Its -3 dB frequency moved to 7.06 MHz,
and it differed from Magic's netlist by up to 41 dB and 170 deg below 100 MHz.

## Not done

- The window bench was run at typical only. The reduced integrators, bias and agnd have not
  been simulated against Magic's netlists. Since this comparison, every filter bench holds all
  nine leaves from their reduced netlists (signoff/hammer_pole.toml).
