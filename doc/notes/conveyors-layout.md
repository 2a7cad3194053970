# Top-level conveyors layout

The four conveyors outside the integrators (moccii, moccii_input, moccii_tap and
moccii_lowpass) are drawn by `layout/conveyors.py` with the code that draws the integrators'
moccii_feedback (`layout/conveyor.py`), so every conveyor of the loop is simulated from the same
kind of drawing. `make layout` writes each into build/gds/BLOCK.gds (not committed).
doc/plots/moccii_input_layout.png shows the largest.

Every size is read from the cell's netlist when the script runs. The floor plan is
moccii_feedback's. A Z+ port beyond zp1 and zp2 (zp3 of moccii_input) puts its four devices
into the groups that hold zp2's, so its mirror and cascode fingers are interleaved with the
other outputs'. The script stops if a floor plan device is missing from the netlist, if a
netlist device has no place, if a group cannot be split into whole fingers within 0.5 %, or if
a port has no pin.

## Floor plan

The rows are the same in all four, from the bottom up. A row longer than 140 um is folded into
mirrored pairs of rows.

| Row | Devices | Body |
|---|---|---|
| mirror_n | xmnm and the Z+ and turn-around n mirrors, one interleaved group | avss substrate |
| mirror_n2 | xmn_turn_n, xmn_zn | avss substrate |
| cascode_n | xmnci and every n cascode | avss substrate |
| bias_n | xmnb, xmns, xmnl, xmnlr and xmncn | avss substrate |
| isolated_n | xmn1, xmn2, xmls, xmlr | a p-well each, over one deep n-well |
| cascode_p | every p cascode, and xmpcr in a group of its own | avdd n-well |
| mirror_p | xmpm and the Z+ and turn-n p mirrors, one interleaved group | avdd n-well |
| mirror_p2 | xmp_turn_p, xmp_zn, and xmpr in a group of its own | avdd n-well |
| bias_p | xmpb, xmpf, xmpcn | avdd n-well |
| follower_p | xmp1, xmp2 | an n-well each, tied to its source |
| passive | xrz (eight segments in series with a dummy each side), xcc | avss substrate |

The ratioed outputs change only the finger widths of the mirror and cascode groups:

| Cell | n mirror finger (rows) | n cascode finger | p mirror finger (rows) | p cascode finger |
|---|---|---|---|---|
| moccii | 3.5 um (4) | 5 um | 7.5 um (2) | 7.5 um |
| moccii_input | 3.5 um (4) | 5 um | 5.625 um (4) | 5.625 um |
| moccii_tap | 2.335 um (4) | 3.335 um | 7.5 um (2) | 7.5 um |
| moccii_lowpass | 2.335 um (6) | 3.335 um | 7.5 um (4) | 7.5 um |

In the 2/3 and 4/3 cells the netlist widths (9.333 and 13.333 um, 18.667 and 26.667 um) are
drawn to within 0.08 %. The translinear input, the bias rows and the compensation are drawn
exactly as in moccii_feedback, since their sizes are the same in every variant.

## Matching

- Each mirror group is interleaved in drain-sharing pairs, mirrored about the group centre,
  with at least two fingers of every device and a dummy finger at each row end whose gate,
  source and drain sit on the row's body net.
- Folded rows come in mirrored pairs and share each device's fingers out evenly, so every
  device's centroid stays on the group centre.
- The loop nMOS xmn1, xmn2, xmls and xmlr sit in isolated p-wells, each tied to its source,
  over one deep n-well closed by an n-well ring. xmp1 and xmp2 have n-wells of their own.

## Ports

Every port is labelled on metal 3 in the top cell, on its trunk column at the lower edge (a
1 um pin). avdd and avss have 1.2 um columns, the others 0.4 um.

## Area

From `signoff run signoff/conveyors.toml` (area_um2 and wiring_fF, capacitance only):

| Cell | Size (um) | Area (um²) | Wiring (fF) | Devices after merging |
|---|---|---|---|---|
| moccii | 164.68 × 227.51 | 37,467 | 2678 | 48 |
| moccii_input | 167.08 × 256.69 | 42,887 | 3348 | 52 |
| moccii_tap | 164.68 × 221.89 | 36,541 | 2563 | 48 |
| moccii_lowpass | 164.68 × 267.40 | 44,035 | 3136 | 48 |

## Sign-off of the cells

signoff/conveyors.toml (kind analog) runs DRC (KLayout and Magic), LVS and pex of the four
cells, and the moccii_window bench on the extracted moccii at the filter's three corners. Its
five rows carry the bounds of the filter's conveyor_window rows. The bench loads X with a
res_50k, so res_50k is drawn on its own too (build/gds/res_50k.gds: its eight segments in one
strip with a dummy each side, over a substrate tap on avss, 494 um²), and the bench runs wholly
extracted. With res_50k left as a schematic, the sign-off held every row as met on the
schematic only. No mismatch samples are run here, and no bench measures the other three cells
on their own.

The whole configuration ends SIGNOFF PASS in 42 to 53 s on two cores (two runs): zero DRC errors in both tools,
LVS matching in all five cells, and the rows below.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| drawn_window_error | at most 3 mV | 1.57 | 2.19 | 1.15 |
| drawn_window_beta_low | at least 0.985 | 0.9903 | 0.9875 | 0.9904 |
| drawn_window_beta_high | at most 1.01 | 0.9995 | 0.9972 | 1.0022 |
| drawn_window_alpha | at most 2 % | 0.30 | 0.30 | 0.34 |
| drawn_window_input_current | at most 1 nA | 0 | 0 | 0 |

At typical the extracted moccii shifts X 228.92 mV above Y, against 235.18 mV for its schematic
(`signoff sim signoff/conveyors.toml moccii_window --corner typical`, with and without
`--schematic`), and its X resistance reads 6651 ohm against 6523 ohm. The DC bench sees no
wiring capacitance, so the shift comes from the devices as drawn (fingers of 5 and 10 um in
place of single wide devices), not from the wiring.

We also drew moccii_input and moccii_tap with every scaled output at 0.7 and at 1.1 of the unit
mirror (netlists typed out by gen_conveyors.py's own function into build/), and all four passed
DRC and LVS.

## In the whole filter

We ran `signoff sim ... offset ac --samples 0 -j 2` twice: with signoff/hammer_pole.toml as
committed (integrator_1 to integrator_3 extracted, the conveyors as schematics), and with a
scratch copy of it that gives the four cells layout keys like integrator_1's. In the second run
the input buffer, the hold replica and the benches' four ADC stand-ins (adc_input holds a
moccii) run extracted too. bias, agnd and res_50k stay schematics in both, and the wire loads in
cells/hammer_pole.spice stay in. None of the four cell names is a net on a bench's xdut line,
and the ac bench's probes below xdut read as before.

Output DC currents (offset bench, uA):

| Output | Corner | Conveyors as schematic | Conveyors extracted |
|---|---|---|---|
| iout_ua | typical / slow_cold / fast_hot | 0.136 / 0.163 / 0.085 | -0.012 / -0.010 / -0.016 |
| iout_bp_ua | typical / slow_cold / fast_hot | 0.156 / 0.190 / 0.097 | -0.003 / -0.003 / -0.003 |
| iout_br_ua | typical / slow_cold / fast_hot | 0.285 / 0.341 / 0.180 | -0.016 / -0.015 / -0.020 |
| iout_hp_ua | typical / slow_cold / fast_hot | -0.008 / -0.013 / -0.002 | -0.001 / -0.001 / -0.001 |

The ac bench:

| Figure | Corner | Conveyors as schematic | Conveyors extracted |
|---|---|---|---|
| x_dc_max_mv | typical / slow_cold / fast_hot | 5.54 / 7.33 / 3.40 | 0.23 / 0.23 / 0.31 |
| dc_gain_db | typical / slow_cold / fast_hot | -0.004 / 0.002 / -0.011 | -0.016 / -0.017 / -0.017 |
| shape_error_db | typical / slow_cold / fast_hot | 0.216 / 0.295 / 0.110 | 0.208 / 0.301 / 0.096 |
| cutoff_khz | typical / slow_cold / fast_hot | 44.762 / 35.446 / 57.532 | 44.826 / 35.478 / 57.636 |
| stopband_db | typical / slow_cold / fast_hot | 49.72 / 55.39 / 43.39 | 49.52 / 54.94 / 43.32 |

With every conveyor drawn, the outputs' DC is within 0.021 uA of zero at all three corners, and
the X ports sit within 0.31 mV of agnd. The runs took 88 s (as committed) and 192 s (drawn).

The trim bench at typical (`signoff sim ... trim --corner typical --samples 0`) stops in both
configurations when it builds the filter model. The block run that benches/blocks.py writes for
moccii_input gives it eight ports, and the cell now has nine. The transistor figures that the
bench prints before that step were:

| Figure | Conveyors as schematic | Conveyors extracted |
|---|---|---|
| f_mid_khz | 44.762 | 44.826 |
| code | 11 | 11 |
| error_pct | 1.052 | 1.209 |
| bp_centre_error_pct | 2.355 | 2.510 |
| bp_q_error_pct | 1.145 | 1.032 |
| notch_error_pct | 1.550 | 1.650 |
| notch_depth_db | 30.51 | 29.56 |
| hp_corner_error_pct | 3.600 | 3.919 |

The two runs above predate the schematics in drawn fingers and the reduced extractions. Since
then every filter bench in signoff/hammer_pole.toml simulates all six conveyors, bias and agnd
from their reduced extractions, as well as the integrators (notes "Schematics in drawn fingers",
"Reduced extraction of the drawn blocks" and "Rows that moved with every leaf drawn"), and the nominal output offsets are
met there.

## Integrators unchanged

`layout/conveyor.py` was not changed. integrator_1 to integrator_3 and agnd were rebuilt by
`make layout` and compare equal to their earlier GDS on every layer, labels included, and
`signoff run signoff/integrator_1.toml --only drc,lvs,pex` passed.

## Checks not run

Antenna rules (the sign-off does not check them), mismatch samples with the drawn conveyors,
and the whole-filter benches other than offset, ac and trim.
