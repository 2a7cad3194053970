# moccii_feedback layout

The conveyor is drawn by `layout/conveyor.py` as a stack of device rows with a metal 3 trunk
on the left. Every size is read from `cells/moccii_feedback.spice` when the script runs. Each
row's sources and drains leave on metal 1 to metal 2 tracks above it, and its gates to tracks
below it. Nets that leave their channel, and all eight ports, go through the trunk. The script
stops if a device is missing, if a device is not placed, or if a group cannot be split into
whole fingers within 0.5 %.

## Failures met while drawing

- KLayout rpm.2 between resistor segments: each segment drew its own precision marker 0.2 um
  round its poly, which left 0.6 um gaps where 0.84 um is needed. One marker now covers the
  whole resistor with its dummies.
- KLayout capm.2b_a and Magic capm.11 at the MIM: the metal 3 pad that takes the top plate
  down sat 0.66 um from the bottom plate. Magic asks 1.34 um from the capm edge and KLayout
  1.2 um from the bottom plate, so the pad now sits 1.7 um from the capm edge.
- KLayout m1.2 and Magic met1.2 in every channel (about 500 markers): the metal 1 columns ended
  at the track edge, while the via1 landing is centred on the track, which left 0.04 um slits.
  The columns now run across the whole track.
- Weak matching in the mirror_n2 pair: with 10 um fingers xmn_turn_n had one finger and xmn_zn
  two. A matched group now needs at least two fingers of each device, which gives 5 um fingers
  and a pattern with both devices centred.
- A 10 % change of one mirror device (xmp_zp1 at 49.5 um) left 1.5 um as the only common
  finger, so 118 fingers made a 790 um row. Rows longer than 140 um are now folded.
- The first fold cut the finger sequence into pieces, and one row got all of xmn_turn_p. Each
  device's fingers are now shared out evenly over the folded rows.
- A fold into three rows repeated the first row's order in the third, so the devices' centroids
  moved off the centre. Folds now come in mirrored pairs of rows.
- The fold count was first estimated from the unfolded row, but the diffusion breaks that an
  even share adds made the folded rows up to 20 % longer. Every folded row is now measured.
- The whole filter's operating point at code 31 (fast_hot): once xmpcr went to 26.5 um, the only
  finger that split it and the five pMOS cascodes was 0.98 um, and the 226 extracted fingers
  kept ngspice's stepping from the operating point. xmpcr now has a group of its own, and the
  row holds 26 fingers of 7.5 um and 3 of 8.835 um (note "Operating point of the whole filter
  at code 31").

## Checks run

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on
moccii_feedback alone. They also pass for each of these copies of the netlist: one p mirror
device 10 % wider, the whole p mirror 10 % wider, one n mirror device 10 % wider, and the
mirror_n2 reference 10 % narrower. The netlist from before the mirror lengths grew to 9 um (p)
and 12 um (n) passes too. Antenna rules were not run, because signoff does not check them.

After the cascode row was redrawn, DRC, LVS and pex passed on integrator_1, which holds the
conveyor (`signoff run signoff/integrator_1.toml --only drc,lvs,pex`). The conveyor alone and
the netlist copies above were not run again.

The row code was then shared with the bias reference. It now gives every deep n-well ring an n
tap at each end, tied to avdd in metal, and this adds two taps to the ring of the conveyor's
loop nMOS. DRC, LVS and pex passed again on integrator_1 (`signoff run signoff/integrator_1.toml
--only drc,lvs,pex`), with its area unchanged at 109,395 um2. The bank bench of
signoff/integrator_1.toml was not run again.

Once the bias branch was merged with the drawn agnd, integrator_2 and integrator_3 took the same
two ring taps, and the resistor of the passive row is drawn by the strip helper of
`layout/devices.py`, so its p+ implant and nitride cut now cover the whole strip once instead of
each segment. `signoff run` of signoff/integrator_1.toml, signoff/integrator_2.toml and
signoff/integrator_3.toml each ended SIGNOFF PASS, with the areas unchanged (109,395, 136,514
and 230,036 um2) and the bank_linearity figures as before the merge.
