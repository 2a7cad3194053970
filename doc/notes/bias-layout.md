# bias layout

The drawn reference is built by `make layout`, which runs `layout/bias.py` and writes
`build/gds/bias.gds`. The GDS is not committed. The script holds only the floor plan and the
list of labelled inner nets. The rows, channels, trunk, resistor and MIMs are drawn by the same
code as the conveyor (`layout/conveyor.py` on `layout/devices.py`), and every size is read from
`cells/bias.spice`. The script stops if a device of the netlist has no place in the floor plan,
if a planned device is missing from the netlist, or if a drawn width is off by more than 0.5 %.

## Floor plan

Device rows are stacked from the bottom up, with a metal 3 trunk on the left. Sources and
drains leave each row upwards and gates downwards, on metal 2 tracks in the channels between
rows. The coordinates below are from the built GDS.

| Row | Devices | Fingers | Place (um) |
|---|---|---|---|
| mirror_n | xm5r and the ten output mirrors xo0 to xo8, xoa | 4 of 5 um each, one dummy at each end | x 28 to 137, y 2 to 9 |
| cascode_n | xm5c and the ten output cascodes xc0 to xc8, xca | 2 of 10 um each, one dummy at each end | x 28 to 71, y 19 to 30 |
| startup_n | xms, xmg, xml; xm6d | 2 um fingers; xm6d one finger | x 28 to 58, y 50 to 53 |
| core_n | xm2, xm1, xm2 in three isolated p-wells over one deep n-well | 32, 8 and 32 of 12.5 um, one dummy at each end | x 27 to 213, y 59 to 73 |
| mirror_p | xm3, xm4, xm5, xm6 | 4, 4, 4 and 2 of 10 um, one dummy at each end | x 28 to 100, y 78 to 90 |
| startup_p | xmu, xmp | one finger each | x 28 to 37, y 95 to 99 |
| passive | xr1 to xr4 with two dummy strips, then xcp, xcn and xcs | | x 28 to 162, y 105 to 157 |
| trunk | every port, and every net that crosses more than one channel | | x 0.5 to 26 |

The block is 213.6 by 156.65 um, and its area is 33,460 um2 (bias.area_um2 from
`signoff run signoff/bias.toml`).

## Matching

- The eleven 20/2 mirror devices (the reference branch's xm5r and the ten outputs) share one
  row of 5 um fingers, four of each device. Each device's two finger pairs sit mirrored about
  the row centre, so every output has its centroid on the reference's.
- The cascodes xm5c and xc0 to xca share one row of 10 um fingers with dummy ends. Their
  matching sets only the drain voltage of the mirrors, so they are not in common centroid.
- xm3 and xm4, and the copies xm5 and xm6 of the same gate, are interleaved about one centre
  in the shared avdd well.
- xm2 must keep its body on its source (nr) and xm1 on avss, so the two cannot share a p-well.
  xm2 is split over two isolated p-wells on either side of xm1's, in one deep n-well, so the
  1 : 8 pair has one centroid. The dummy fingers at the row ends are tied to nr, their well's
  body net, so LVS drops them as shorted.
- The resistor is four straight segments of 35.325 um at w = 2 um, joined in metal 1 at
  alternate ends with both terminals at the bottom, and a dummy strip on each side with its
  heads tied to avss. One p+ implant, nitride cut and precision marker cover the whole group.

The schematic used to hold one 145 um resistor. Each res_high_po segment carries its own heads,
about 200 ohm at w = 2 um, so four drawn segments of 36.25 um would read 2.5 % high and move
every bias current of the filter by as much. `cells/bias.spice` now holds the same four
segments as the layout, at 35.325 um, which give 23.740 kohm at tt against 23.739 kohm for
the single device (an op run on the kit model). The filter's reference current is unchanged
to 0.01 % (expected_ua of the startup bench, schematic, 4.9943 before and 4.994 after at
typical).

## Labels

Every port is labelled on its metal 3 trunk column at the lower edge, with a pin box. The
inner nets that the start-up bench sets with .nodeset (vbn, vbp, nr, vbo, vcn, nref, kick,
sense and n0 to n8, na) are labelled on their trunk column, so the extracted netlist keeps
their names and the same deck runs on the schematic and on the extracted block.

## Checks

`signoff run signoff/bias.toml` ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, and the start-up row on the extracted block alone.

| Corner | settle_us | Limit |
|---|---|---|
| typical | 10.062 | at most 100 us |
| slow_cold | 10.090 | at most 100 us |
| fast_hot | 10.031 | at most 100 us |

The settling time is measured from the start of the 10 us supply ramp, with the deck's pMOS
diode loads on every output, on the capacitance-only extraction. Mismatch was not run. Antenna
rules were not run, because the sign-off does not check them.

In the whole filter, with bias given its layout key in a scratch copy of the filter's
configuration, reference_startup read 10.062 us (typical), 10.090 us (slow_cold) and
10.031 us (fast_hot), against 10.143, 10.197 and 10.087 us with the schematic. The planted
fault no_startup also leaves xms out of the drawing, and with the drawn bias it still fails
reference_startup (300 us at typical and slow_cold, 102 us at fast_hot).

## In the whole filter

The filter's benches simulate bias from its reduced extraction. As Magic extracts it, finger by
finger, the whole filter's operating point was not found at typical; the note "The drawn bias in
the whole filter" gives the runs, the cause and the fix. benches/offset.sp reads the core current
through a copy of the resistor segments driven from the labelled net nr, since the extraction
numbers its devices.

## Failures met while drawing

- Magic LU.2.1 in the core: with 20 um fingers the n diffusion in the isolated p-wells lay up
  to 20.5 um from the p tap strip, and 15 um is the limit in deep n-well. The core's fingers
  are now 12.5 um.
- Magic nwell.4 and hvi.5 on the right end of the core's n-well ring: the ring reaches past the
  avdd well of the pMOS row above it, and Magic found no tap for that part. Every deep n-well
  ring drawn by the row code now has an n tap at each end, tied to avdd in metal. This also
  adds two taps to the conveyor of integrator_1, whose DRC, LVS and extraction passed again
  (`signoff run signoff/integrator_1.toml --only drc,lvs,pex`), and later to those of
  integrator_2 and integrator_3.

## Plot

`doc/plots/bias_layout.png` is written from the built GDS by `klayout -zz -r layout/plot.py`,
with the kit's layer colours.
