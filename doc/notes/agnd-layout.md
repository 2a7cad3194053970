# agnd layout

The drawn agnd is built by `make layout`, which runs `layout/agnd.py` and writes
`build/gds/agnd.gds` (not committed). Every size is read from `cells/agnd.spice`. The script
orders the divider and the ripple filter as series chains from their end nets, checks that the
tap named divided falls where the strip can reach it, and stops if a netlist device has no place
in the drawing or a drawn one is missing from the netlist.

The buffer's transistors and its compensation (xrz, xcc) are drawn by the conveyor generator in
`layout/conveyor.py` from a floorplan of their own, as rows of fingers with a metal 3 trunk on
the left. The divider, the ripple filter and its capacitor sit left of the buffer, and the
decoupling runs in one row to its right.

| Part | Devices | Place (um) |
|---|---|---|
| divider, 20 segments and 2 dummies | xd1 to xd20 | x 0 to 65, y 74 to 158 |
| ripple filter, 10 segments and 2 dummies | xrf1 to xrf10 | x 70 to 85, y 54 to 158 |
| filter capacitor | xcf | x 4 to 65, y 2 to 63 |
| buffer rows | xm1 to xm4, xmb, xmt, xmno, xmpo, class-AB control | x 94 to 220, y 0 to 76 |
| compensation | xrz, xcc | x 106 to 220, y 77 to 177 |
| decoupling, one row | xcd0 to xcd4 | x 226 to 1034, y -3 to 157 |
| avss bus (metal 3), agnd bus (metal 4) | | under all of it, y -13 to -1 |

The bounding box is 1036.5 × 190 um, 196,950 um² (agnd.area_um2 from
`signoff run signoff/agnd.toml`). The decoupling takes 65 % of it.

## Matching

- The divider is one strip of 22 equal res_high_po segments (w = 2, l = 80) at a 3 um pitch:
  the 20 of the netlist in series, joined in metal 1 at alternate ends, and a dummy at each
  end with both heads on avss. The implants cover the strip once. Both ends of the chain
  (avdd, avss) are at the foot, and divided, after the ninth segment from avdd, is a join at
  the top.
- The ripple filter is ten straight segments (w = 0.35, l = 100) in series at a 1.35 um pitch
  with a dummy on each side, both ends at the top. divided comes over from the divider's top in
  metal 2, and reference leaves on a metal 3 line down to xcf's top plate and to the buffer.
- The input pair xm1, xm2 is one row of 10 um fingers, ten of each, interdigitated in pairs
  about the row centre, in an n-well of its own tied to tail, with a dummy finger at each end
  whose gate, source and drain are on tail.
- The mirror load xm3, xm4 has four 6.25 um fingers each in common centroid (3 3 4 4 4 4 3 3),
  and the bias pair xmb, xmt four 10 um fingers each in the same pattern. Both rows end in
  dummies on their supply.
- Class-AB output stage: xmpo shares 5 um fingers with its diode xmdp (30 and 2 fingers, the
  diode's pair near the middle), and xmpr1, xmpr2 follow in the same row. xmno (10 fingers of 10 um), its
  replica xmnr and xmi0 share one nMOS row. Both output rows end in dummies.

Every nMOS sits on the avss substrate and every pMOS but the input pair in one avdd n-well.

## Decoupling

The netlist holds five cap_mim_m3_1 of 160 × 160 um (xcd0 to xcd4) from agnd to avss, 256 pF
at the kit's 2 fF/um² and all of the decoupling on agnd. They are drawn as five squares 2 um
apart in one row beside the buffer. Their bottom plates are one metal 3 plate that joins the
avss bus. Their top plates are contacted by via3 rows along their lower edges, under a 6 um
metal 4 bus that runs straight from the buffer's agnd trunk along all five.

## Ports and labelled nets

| Net | Metal | Where |
|---|---|---|
| agnd, avss, avdd | m3 | the buffer's 1.2 um trunk columns, lower end |
| ibias | m3 | the buffer's trunk column, lower end |
| reference, o1, nd, gp, tail, rep | m3 | the buffer's trunk columns, lower end |

The inner nets are labelled because benches/agnd_block.sp sets them with .nodeset and drives
reference, and benches/agnd.sp drives reference inside the filter.

## Results

From `signoff run signoff/agnd.toml` (extracted agnd, bias as schematic, capacitance only):

| Corner | phase_margin_deg | crossover_mhz | pd15 | no photodiode | zout_ohm_150k |
|---|---|---|---|---|---|
| typical | 95.5 | 0.43 | 96.6 | 93.4 | 431 |
| slow_cold | 96.5 | 0.31 | 97.7 | 94.2 | 582 |
| fast_hot | 92.7 | 0.60 | 92.9 | 91.3 | 322 |

DRC is clean in KLayout and Magic, LVS matches (51 devices after merging) and pex gives
1621 fF of wiring. The run took 7 s. The row is met at every corner, but the verdict was
SIGNOFF FAIL, because the bench held the bias before it was drawn, so the sign-off held the
row as met on the schematic only.

Once the bias was drawn, signoff/agnd.toml gave it its GDS, and the bench now runs both blocks
extracted. `signoff run signoff/agnd.toml` then ended SIGNOFF PASS in 12 s, with the phase
margin at 95.54 (typical), 96.49 (slow_cold) and 92.66 deg (fast_hot). The other columns of the
table above were not read again.

In the whole filter we ran `signoff sim ... agnd psrr --samples 0 -j 2` twice: with the
configuration as committed, and with a copy that gives agnd its layout key beside
integrator_1's (integrator_1 extracted in both, agnd's 0.5 pF wire load left in):

| Figure | Corner | agnd as schematic | agnd extracted |
|---|---|---|---|
| agnd.phase_margin_deg | typical / slow_cold / fast_hot | 94.04 / 94.12 / 92.74 | 93.05 / 93.59 / 91.14 |
| the same, worst of cpd 2 pF and 60 pF | fast_hot, 2 pF | 92.73 | 91.13 |
| psrr.psrr_db | typical / slow_cold / fast_hot | 52.41 / 53.66 / 50.68 | 52.46 / 53.70 / 50.74 |

## Things to know

- Magic extracts the w = 0.35 filter segments as sky130_fd_pr__res_high_po_0p35, the kit's
  model for that width, while the schematic's res_high_po w = 0.35 uses the scalable model. At
  tt one segment reads 111.1 kohm against 98.1 kohm, so the extracted ripple filter has about
  13 % more resistance and a lower corner. The w = 2 divider segments extract with the
  schematic's model. LVS does not compare resistor bodies, so only the simulation shows this.
- xrz (w = 1, l = 14) is drawn as two 7 um segments in series, and xcc's top plate is cz.
- With agnd drawn, the whole-filter decks that put a net named agnd on the xdut line had their
  probes below xdut flattened by the sign-off (xdut.xagnd.reference became
  xdut.xagnd_reference, and in benches/ac.sp xdut.xint1.x became xdut.xint1_x), so those
  measures found nothing. The agnd and psrr figures above come from a scratch copy of
  benches/agnd.sp whose agnd net was named ground_ref. At the time the committed benches kept agnd, the
  filter's configuration kept agnd as its schematic, and signoff/pending carried the case as a
  tool row (agnd_in_filter). ac.sp was run with agnd drawn and failed that way. swing.sp,
  offset.sp, blocks.py and the op_codes bench probe below xdut with the same line and were not
  run so.
- Every bench now calls that net analog_ground, and no bench net or subcircuit port takes a
  drawn cell's name (tests/test_bench_nets.py). In a scratch copy of signoff/hammer_pole.toml
  that gives agnd its layout key, the ac, agnd, offset and op_codes benches ran at typical with
  no probe renamed. The agnd phase margin read 93.07 deg (93.86 deg as schematic) and the
  impedance where the input current returns 681.9 ohm (663.9 ohm). The ac and offset figures and
  op_codes' failures and worst X port matched the schematic runs to the printed digits, except
  a stopband of 50.034 dB against 50.032 dB. signoff/hammer_pole.toml now simulates agnd from its
  reduced extraction in every filter bench.

## Failures met while drawing

- LVS short of avdd to avss: the metal 2 line that brings avdd to the divider's first segment
  crossed the via pad that ties the left dummy to avss on the same head. The avdd line now
  enters high on the head and the avss vias sit low on theirs.
- Weak matching of the mirror load: with the generator's default of two fingers, xm3 and xm4
  took three 8.335 um fingers each and came out side by side (3 3 3 4 4 4). The row now asks
  for four fingers each.

## Checks not run

Antenna rules (the sign-off does not check them), mismatch samples, and the other whole-filter
benches with agnd drawn. The conveyor moccii_feedback and integrator_1 were rebuilt after the
shared code changed and compare equal to their earlier GDS, layer by layer.
`signoff run signoff/integrator_1.toml --only drc,lvs,pex` passed on them.
