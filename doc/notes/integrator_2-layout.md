# integrator_2 layout

integrator_2 is drawn like integrator_1, with twice its bank. `make layout` runs
`layout/integrator_2.py`, which writes `build/gds/integrator_2.gds` (not committed). The script
holds only the array's plan. The bank, its switches and the top cell come from the code that
draws integrator_1 (`layout/bank.py`, `layout/integrator.py`), and the conveyor from
`layout/conveyor.py`. Every size is read from `cells/integrator_2.spice`, and the script stops
if the array and the netlist disagree or if the netlist holds an element that is not an
instance, such as an estimated wire load.

| Part | Drawn by | Place |
|---|---|---|
| MIM array (12 x 14 sites at 20.8 um) | `layout/bank.py` | x 0 to 291 um, y 0 to 247 um |
| Plate buses and switch block | `layout/bank.py` | below the array, down to y = -41 um, switches under columns 2, 4, 6, 8 and 10 |
| moccii_feedback | `layout/conveyor.py` | origin at (308.2, 0), up to x = 473 um and y = 239 um |
| xr, 8 segments and 2 dummies | `layout/integrator.py` | x 322 to 341 um, y -31 to -8 um |
| xlead, one segment | `layout/integrator.py` | poly x 300.1 to 306.7 um, y -3.8 to -1.8 um |

The block is 474.3 x 287.8 um, 136,514 um2 (integrator_2.area_um2 of
`signoff run signoff/integrator_2.toml`).

## Trim bank

The 112 bank units (50 fixed, 2 to 32 switched per bit) and 8 dummies fill the inner 10 x 12
sites, and a ring of 48 dummy units closes the array to 12 x 14. The plan is made by
`centred_map()` in `layout/bank.py`:

- Sites are taken in groups of four, mirrored about both axes, and sorted from the centre out.
- Bit 0 has two units and the fixed units are 4n + 2, so bit 0 takes one diagonal of the
  centre group and the fixed units the other. The eight dummies take the two outermost groups,
  two sites at each corner of the inner array.
- Every other kind takes whole groups. At each distance from the centre the kinds get their
  share in proportion to their counts, so each one spreads from the centre to the ring.
- The script checks that every kind has its centroid at the array centre.

Top row first (F fixed, D dummy, digits the bit):

    D D D D D D D D D D D D D D
    D D F 3 2 3 4 4 3 2 3 F D D
    D D F 4 1 4 3 3 4 1 4 F D D
    D 4 F F 4 2 4 4 2 4 F F 4 D
    D 4 F F F 3 4 4 3 F F F 4 D
    D F F F F F 0 F F F F F F D
    D F F F F F F 0 F F F F F D
    D 4 F F F 3 4 4 3 F F F 4 D
    D 4 F F 4 2 4 4 2 4 F F 4 D
    D D F 4 1 4 3 3 4 1 4 F D D
    D D F 3 2 3 4 4 3 2 3 F D D
    D D D D D D D D D D D D D D

The unit cell, the bottom plate tracks, the top plate strips on agnd and the dummies are drawn
as in integrator_1 (note "integrator_1 layout", section "Trim bank"). The two metal 5 spines sit
in the gaps right of columns 3 and 9, so both halves of the two centre rows, split by a dummy,
reach one.

The on and hold switches of a bit share one diffusion with the plate between them. A switch
wider than 2.4 um is drawn as fingers of equal width in the order bank, plate, hold, plate,
bank, so every on finger sits next to bank and every hold finger next to hold, and the driver
rows below keep their places. Bit 4 (4.8 um switches) has two fingers of 2.4 um each, and LVS
merges them.

## Lead resistor

xlead (res_high_po, w = 2 um, l = 2.4 um) joins the node in to the inner net bank, which
carries the fixed units and the on switches. It is drawn as in integrator_1 (note "integrator_1
layout", section "Lead resistor"): one straight segment of exactly the netlist's size, lying
along the bank bus in the gap between the array and the conveyor, 2 um left of the Y pin. The
bank bus ends on its left head, a short metal 1 strip joins its right head to the Y pin's via
stack, and the in label sits on that strip. Magic extracts one res_high_po of w = 2 and l = 2.4
from bank to in. The resistor lies inside the block's old outline, so the area is unchanged.

## Checks

After a fresh `make layout`, `signoff run signoff/integrator_2.toml -j 2` ends SIGNOFF PASS in
59 s on this machine: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS
matching with the lead resistor in place, and the bank's linearity on the extracted block alone
at every corner (read through the lead at 1 kHz). Antenna rules were not run, because signoff
does not check them.

| Corner | Step error (steps, at most 0.5) | Span C(31)/C(0) |
|---|---|---|
| typical | 0.1941 | 2.0816 |
| slow_cold | 0.1726 | 2.0844 |
| fast_hot | 0.2198 | 2.0783 |

On the input node the extraction added 2.23 pF to the schematic at code 16 (typical, bank bench
on the extracted block and with `--schematic`, both run before the lead resistor was drawn).
integrator_1 gave 1.24 pF in the same runs, so the node parasitics grow about as the bank. The schematic's estimated wire load was 1.1 pF and
is now left out, because the filter simulates the extraction.
