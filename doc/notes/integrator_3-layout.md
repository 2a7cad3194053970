# integrator_3 layout

integrator_3 is drawn like integrator_1 and integrator_2, with four times the first bank and
eight extra fixed units. `make layout` runs `layout/integrator_3.py`, which writes
`build/gds/integrator_3.gds` (not committed). The script holds only the array's plan, and the
rest comes from the code shared with the other integrators (`layout/bank.py`,
`layout/integrator.py`, `layout/conveyor.py`). Every size is read from
`cells/integrator_3.spice`, and the script stops if the array and the netlist disagree or if the
netlist holds an element that is not an instance.

| Part | Drawn by | Place |
|---|---|---|
| MIM array (18 x 18 sites at 20.8 um) | `layout/bank.py` | x 0 to 374 um, y 0 to 372 um |
| Plate buses and switch block | `layout/bank.py` | below the array, down to y = -41 um, switches under columns 4, 6, 8, 10 and 12 |
| moccii_feedback | `layout/conveyor.py` | origin at (391.4, 0), up to x = 556 um and y = 239 um |
| xr, 8 segments and 2 dummies | `layout/integrator.py` | x 405 to 424 um, y -31 to -8 um |

The block is 557.5 x 412.6 um, 230,036 um2 (integrator_3.area_um2 of
`signoff run signoff/integrator_3.toml`). A 16 x 16 inner array was kept over flatter ones of
14 x 18 or 12 x 22, which by their outlines would be under 3 % smaller and lose the square's symmetry.

## Trim bank

The 232 bank units (108 fixed, 4 to 64 switched per bit) and 24 dummies fill the inner 16 x 16
sites, and a ring of 68 dummy units closes the array to 18 x 18. The plan comes from
`centred_map()` in `layout/bank.py` (see the note "integrator_2 layout"). Every count is a
multiple of four, so every kind, bit 0 included, takes whole groups mirrored about both axes.
The 24 dummies take the six outermost groups, a triangle of six sites at each corner of the inner array.

Top row first (F fixed, D dummy, digits the bit):

    D D D D D D D D D D D D D D D D D D
    D D D D F 4 2 F F F F 2 4 F D D D D
    D D D 3 F F 4 2 4 4 2 4 F F 3 D D D
    D D F 3 3 F 0 4 4 4 4 0 F 3 3 F D D
    D 4 4 F 4 F 2 F 4 4 F 2 F 4 F 4 4 D
    D F 4 3 3 4 1 4 3 3 4 1 4 3 3 4 F D
    D F F F F F F F F F F F F F F F F D
    D 4 F F 3 F 2 F 3 3 F 2 F 3 F F 4 D
    D 1 F F F 4 4 4 F F 4 4 4 F F F 1 D
    D 1 F F F 4 4 4 F F 4 4 4 F F F 1 D
    D 4 F F 3 F 2 F 3 3 F 2 F 3 F F 4 D
    D F F F F F F F F F F F F F F F F D
    D F 4 3 3 4 1 4 3 3 4 1 4 3 3 4 F D
    D 4 4 F 4 F 2 F 4 4 F 2 F 4 F 4 4 D
    D D F 3 3 F 0 4 4 4 4 0 F 3 3 F D D
    D D D 3 F F 4 2 4 4 2 4 F F 3 D D D
    D D D D F 4 2 F F F F 2 4 F D D D D
    D D D D D D D D D D D D D D D D D D

The two metal 5 spines sit in the gaps right of columns 4 and 12. The switches of bit 3
(4.8 um) are drawn as two fingers of 2.4 um and those of bit 4 (9.6 um) as four, in the order
in, plate, hold, plate, in, so the driver rows keep the places that they have in integrator_1.

## Checks

`signoff run signoff/integrator_3.toml` ends SIGNOFF PASS in 41 s on this machine: DRC clean in
the kit's KLayout deck and in Magic's full rules, LVS matching, and the bank's linearity on the
extracted block alone at every corner. Antenna rules were not run, because signoff does not
check them.

| Corner | Step error (steps, at most 0.5) | Span C(31)/C(0) |
|---|---|---|
| typical | 0.1954 | 2.0106 |
| slow_cold | 0.1738 | 2.0131 |
| fast_hot | 0.2213 | 2.0077 |

On the input node the extraction adds 4.41 pF to the schematic at code 16 (typical, bank bench
on the extracted block and with `--schematic`), against 2.23 pF for integrator_2 and 1.24 pF
for integrator_1 in the same runs. The schematic's estimated wire load was 2.2 pF and is now
left out, because the filter simulates the extraction.
