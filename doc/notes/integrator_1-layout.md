# integrator_1 layout

The drawn integrator_1 is built by `make layout`, which runs `layout/integrator_1.py` and writes
`build/gds/integrator_1.gds`. The GDS is not committed. Every size comes from the netlist: the
switch and inverter widths, the unit count of each bit and the unit side are read from
`cells/integrator_1.spice`, and the script stops if the array plan and the netlist disagree.
`layout/integrator_1.py` holds the array plan below, and the top cell is drawn by
`layout/integrator.py`, which integrator_2 and integrator_3 share.

Three parts sit side by side: the trim bank on the left, the conveyor moccii_feedback on the
right, and the resistor under the conveyor's lower left corner. The lead resistor lies along the
top bus in the gap between the array and the conveyor.

| Part | Drawn by | Place |
|---|---|---|
| MIM array (10 x 10 sites at 20.8 um) | `layout/bank.py` | x 0 to 206 um, y 0 to 206 um |
| Plate buses and switch block | `layout/bank.py` | below the array, down to y = -41 um |
| moccii_feedback | `layout/conveyor.py` | origin at (225, 0) |
| xr, 8 segments and 2 dummies | `layout/integrator.py` | x 239 to 259 um, y -31 to -8 um |
| xlead, one segment | `layout/integrator.py` | poly x 191.8 to 223.5 um, y -3.8 to -1.8 um |

The block is 391.1 x 279.7 um, 109,395 um2 (integrator_1.area_um2 of
`signoff run signoff/integrator_1.toml`). The lead resistor sits inside the old outline, so the
area did not change.

## Trim bank

The 56 bank units (25 fixed, 1 to 16 switched per bit) and 8 dummies fill the inner 8 x 8 sites, and a ring of 36 dummy units
closes the array to 10 x 10, so every working unit sees a unit on each side. We place the inner
array in quads mirrored about both axes:

    D D D D D D D D D D
    D D 4 F 3 3 F 4 D D
    D 4 F 2 F F 2 F 4 D
    D F 3 F 4 4 F 3 F D
    D D F 4 D F 4 F 1 D
    D 1 F 4 0 D 4 F D D
    D F 3 F 4 4 F 3 F D
    D 4 F 2 F F 2 F 4 D
    D D 4 F 3 3 F 4 D D
    D D D D D D D D D D

(F fixed, D dummy, digits the bit, top row first.) Bits 2, 3 and 4 and 24 of the fixed units
have their centroid exactly at the array centre and are symmetric about both axes. Bit 1 is a
pair through the centre. Bit 0 and the 25th fixed unit take one diagonal of the centre quad,
each half a pitch off the centre, and two dummies the other. The four corner sites are dummies,
and a dummy pair fills the quad that bit 1 shares.

- Every site is one instance of the same unit cell: an 18.3 um capm square on its own metal 3
  bottom plate, a 1 um plate tab below it, and four rows of via3 under a metal 4 strip along
  its lower edge.
- Bottom plates leave through a via2 on the tab to a metal 2 track under their column. Each
  column has a track position per net (agnd, plate0 to plate4), so a unit's via lands only on
  its own net. The tracks end on metal 1 buses below the array.
- Top plates (agnd) are joined by metal 4 strips along each row, broken where a dummy sits, and
  the strips meet two metal 5 spines through via4 in the gaps between columns.
- A dummy ties its top plate to its own tab through via3, and its tab to the agnd track, so
  both plates are on agnd and LVS drops it as shorted.

Each bit has its switch pair (xon, xoff) as one diffusion with the plate in the middle, then
its two nMOS and two pMOS inverter devices, under a bank column. Metal 3 lines carry plate, hold
and bank up to the buses, and on, off and trim between the rows. One p-tap strip (avss) and one
n-tap strip (avdd, in the shared n-well of the ten pMOS devices) run under all five bits.

## Conveyor

moccii_feedback is drawn by its own generator, which matches its devices as follows.

- The devices of a matched group are split into equal fingers, at least two each, and their
  fingers are ordered mirrored about the group centre.
- Rows of mirror and cascode devices end in dummy fingers tied to the row's supply.
- The nMOS devices of the translinear loop (xmn1, xmn2, xmls, xmlr) each sit in an isolated
  p-well over deep n-well, with the body on the source.

Its ports leave on metal 3 at its lower edge, and the top cell routes to them from below.

## Resistor

xr is the cell res_50k, eight straight segments of 18.07 um at w = 1 um in series. They are
drawn as they stand, joined in metal 1 at alternate ends, so both terminals sit at the top next
to the conveyor's x pin and the agnd bus. A dummy strip of the same size runs on each side at
the same 2 um pitch. The p+ implant, the nitride cut and the precision marker are drawn once
over the whole group, so each segment sees the same edges. The dummies have their two heads
joined and tied to avss, the resistor's body net. Magic extracts eight 18.07 um devices, and
LVS merges them in series. The segments' heads add about 380 ohm each, so the schematic
carries the same eight segments (doc/notes/filter-resistor-segments.md).

## Lead resistor

xlead (res_high_po, w = 2 um, l = 27.5 um) puts the phase lead between the node in and the
bank. The bank's fixed units and on switches sit on the inner net bank, and in carries only the
conveyor's Y and the resistor. The resistor is one straight segment of exactly the netlist's w
and l, so the extracted device has the schematic's size. It is drawn upright in its own cell
(integrator_1_lead) and placed turned a quarter, so it lies along the bank bus at the bus's
height. It runs from under the ring column at the array's right edge to 2 um left of the
conveyor's Y pin.

- The bank bus (metal 1, y = -3 um) ends on the left head.
- A metal 1 strip runs from the right head 2.4 um on to the via stack under the Y pin, and the
  in label sits on it.
- The resistor lies under the plate tabs of the array's ring row and right of the ring column's
  agnd track. The agnd bus runs 0.4 um below the heads.
- No dummy strips are drawn. The implants cover the one segment.

The script reads w and l from `cells/integrator_1.spice` and stops if xlead is not from in to
bank on avss, if in holds anything but xconveyor and xlead, if a fixed unit or on switch is not
on bank, or if the resistor does not fit between the array and the conveyor. Magic extracts one
res_high_po of w = 2 and l = 27.5 from bank to in. LVS does not compare resistor bodies, so this
was read from the extracted netlist.

## Ports

| Port | Metal | Where |
|---|---|---|
| in | m1 | the strip from the lead's right head to the conveyor's Y pin |
| agnd | m1 | the bank's agnd bus, left end |
| outp, fb, ibias | m3 | the conveyor's zp1, zp2 and ibias pins |
| trim0 to trim4 | m3 | the lower ends of the bits' trim lines |
| avdd | m1 | the n-tap strip of the switch block |
| avss | m1 | the p-tap strip of the switch block |

## Checks

After a fresh `make layout`, `signoff run signoff/integrator_1.toml -j 2` ends SIGNOFF PASS in
58 s on this machine. DRC is clean in the kit's KLayout deck (one thread, FEOL, BEOL and grid
checks) and in Magic's full rules. LVS matches integrator_1 with the conveyor and the lead
resistor in place. Only capacitance is extracted, and antenna rules were not run, because
signoff does not check them. The bank's linearity on the extracted block alone, from the same
run:

| Corner | Step error (steps, at most 0.5) | Span C(31)/C(0) |
|---|---|---|
| typical | 0.2059 | 2.0778 |
| slow_cold | 0.1832 | 2.0809 |
| fast_hot | 0.2331 | 2.0741 |

The bench reads the capacitance at in through the lead at 1 kHz, where the resistor changes
the reading by far less than the printed digits.

`tests/faults/layout_unit.patch` takes the bottom plate via off one bit-4 unit. The patched
script builds, and LVS then fails with one unmatched cap_mim_m3_1 bottom plate.

## Failures met while drawing

- KLayout psdm.1 between two resistor segments: each segment drew its own p+ implant 0.11 um
  round its poly, which left 0.28 um gaps. The implants are now drawn once over the group.
- KLayout hvi.2a between a tap and a transistor: each drew its own thick-oxide marker, 0.4 um
  apart. Each block now has one hvi over all its devices.
- Magic diff/tap.20 in an isolated p-well: the inner p tap sat 0.73 um from the ring's n tap,
  and 0.76 um is needed. Diffusion and taps now stay 0.45 um inside the p-well.
- Magic diff/tap.2 and hvntm.1 on a 0.29 um device: Magic's minimum width of a g5v0d10v5
  transistor is 0.42 um. The device function now refuses narrower ones.
- Magic nwell.8, nwell.2a and nwell.4 on a trial row: separate HV n-wells must be 2.0 um apart,
  and every n-well needs a metal-connected n tap. The bank draws one n-well for all its pMOS
  devices with its own tap strip.
- Magic "MiM cap contact width < 0.32um" (via3.1 + 2 * via3.4): the metal 5 spines first had
  their via4 straight over the via3 cuts of a top plate, and Magic cut those via3 into slivers.
  The spines now run in the gaps between columns.
- The first one-device trial left a pMOS gate and its n-well tap unconnected, and LVS reported
  an unmatched gate net and well. Both were joined in metal 2.

## Plot

`doc/plots/integrator_1_layout.png` is written from the built GDS by
`klayout -zz -r layout/plot.py`, with the kit's layer colours.
