Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by reading and arithmetic, without simulation. Each finding below names the case that failed, how serious it was, what the plan changed, and the test or run of this project that covers it. A second reading of the fixed plan added R1 to R3.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Offset at typical over 30 seeds: nine terms of 0.09 uA and a Z- copy in the loop reach 0.30 uA, so about half the seed sets fail
     - serious
     - Every output inside the loop is a Z+ copy. The total is aimed at 0.22 uA (0.075 uA a Z+ output, mirror pairs near 120 um² n and 270 um² p)
     - offset row (30 samples) and the moccii_offset bench with a row for each conveyor output (K2)
   * - DR2
     - Model agreement at any corner: the diode-node poles (5 to 10 MHz) and the iin pole raise the cutoff by 2.2 to 2.6 %, which a scalar alpha misses
     - serious
     - The model carries alpha(s) with a fitted pole for each output, and the iin pole
     - model_agreement row (0.13 % at worst) and a pytest case with a known shift from an added pole
   * - DR3
     - Power-up with node 1 fed by the input Z+ and feedback through Z-: D(s) = s³ - 2s² - 2s - 1 has a root at +2.83 ωc and the filter latches
     - serious
     - Polarity table for every conveyor output. The input conveyor's Z+ inverts into node 1 and the feedback returns through Z+
     - powerup row (function_typical), ac rows, and the project row x_ports_at_agnd (every X port within 20 mV of agnd with no input)
   * - DR4
     - Full-scale tone at 45 to 56 kHz at slow_cold: X1 and X2 carry 2.91 uA peak, the nodes swing ±180 mV and the windows keep 3 to 25 mV. The 10 kHz THD row never sees it
     - serious
     - Windows budgeted at the largest R and the peak current, X devices in weak inversion
     - project rows node_swing and full_scale_45k (2 uA at 45 kHz, every corner)
   * - DR5
     - slow_cold at 3.0 V: the Y and X windows of a mixed translinear loop overlap only from 1.41 to 1.58 V, and agnd at 1.38 V lies outside
     - serious
     - Low-voltage mirror inputs, loop nMOS in isolated p-wells, agnd at the centre of the overlap and tracking avdd
     - project rows on the conveyor window bench (moccii_window), every corner
   * - DR6
     - Shape and attenuation with agnd at 100 ohm: capacitors returned to avss while resistors returned to agnd, so agnd reached iout directly (0.25 to 1.8 dB)
     - serious
     - Every resistor, fixed unit and switch returns to agnd
     - the netlists themselves (cells/integrator_N.spice, cells/hammer_pole.spice); ac and held rows
   * - DR7
     - trim_range at slow_cold with alpha 2 % low and R_x at 6.5 kohm: with 32 fixed units the code needed is 0.9, one spare code
     - serious
     - 28 fixed units, U near 0.70 pF; the corner movement of alpha and R_x is bounded (25 fixed units since the review of the drawn filter, D6)
     - trim_range row at every corner
   * - DR8
     - Code write after power-up (16 then 12): floating bottom plates ride to 1.35 V and kick every node by -0.37 V
     - moderate
     - Changeover switches: an off plate is tied to its own node, an on plate to agnd
     - the bank netlist and the code_write_settling row (K5)
   * - DR9
     - A dead reference reads settle_us near 0 against its own final value; an offset sample whose operating point falls back to a transient reads a settling state
     - serious
     - settle_us is timed against the current that the corner should reach; the transient fallback is off; the offset bench prints agnd for every sample
     - reference_startup row, the fault entry that removes the start-up device, ``optran 1 1 1 0 0 0`` in the sign-off configuration with a pytest case on a deck whose operating point fails
   * - DR10
     - The planned faults named rows that they do not fail
     - moderate
     - The feedback mirror fault names butterworth_shape and the bank fault names cutoff_trimmed
     - the fault entries no_startup, bank_branch, feedback_mirror, feedback_mirror_model and layout_unit

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The photodiode's 10 pF reaches agnd through the input conveyor and the loop, about -30 pF above the cutoff. A stability bench without it can show 60 degrees while the real buffer rings
     - serious
     - The agnd phase margin is measured in the whole transistor filter with its photodiode, at every corner. It read 28 to 40 degrees with the first buffer, whose decoupling sat directly on agnd. The decoupling now sits behind 1 kohm (doc/notes/agnd-whole-filter-load.md), and up to 20 pF on iin keeps 60 degrees at fast_hot
     - agnd_stability row (benches/agnd.sp), and the crossings (doc/crossings.md)
   * - R2
     - 2 uA near 56 kHz at typical: node 1 swings 2.91 uA × (50 + 4.5) kohm = 158 mV, over the specification's 150 mV, and no row measures it
     - serious
     - The inner currents are scaled: the input conveyor's copy into node 1 has a gain of 3/4, and the three feedback copies and the output copy 4/3 (C1 to C8 below reviewed that change)
     - project row node_swing (2 uA at 45 kHz, every corner)
   * - R3
     - ff, 85 C, 3.0 V is never simulated, where the reference runs about 1.36 times its typical current with low resistors and the mirrors need their largest saturation voltages at the lowest supply
     - moderate
     - Added to the crossings that every block's shortest bench runs before the corners close (fast_hot_low)
     - the block benches run at fast_hot_low outside CI (doc/crossings.md)

Review of the scaled inner currents
-----------------------------------

The change for R2 was reviewed before it was designed, by a reviewer who had only the specification and the changed plan (with 4:5 and 5:4 ratios). The ratios were then set to 3:4 and 4:3, as the reviewer's fix for C1 proposed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - slow_cold with 4:5 ratios: R = 56.1 kohm and R_x = 6.4 kohm put node 1 at 147 mV, and a gain product 2 % low takes it to 152 mV
     - moderate
     - Ratios of 3:4 and 4:3, so the nodes carry 0.75 of the unscaled current (about 138 mV at slow_cold)
     - project row node_swing at every corner
   * - C2
     - The offset budget was not redone: 4/3 copies carry more offset and weigh more at iout, about 0.26 uA against the 0.22 uA aim
     - moderate
     - Kept as a watched risk. The mirrors stay at their first-cut size until a conveyor bench prints each output's offset sigma
     - offset row (30 samples) and the per-output rows of the moccii_offset bench (K2)
   * - C3
     - A planted fault written against cells/moccii.spice reaches the generated variants only if they are rebuilt
     - moderate
     - Planted faults in conveyors patch the generator or the hand-written source and rebuild the cells (``make cells``) in their build step
     - the fault entries bank_branch, feedback_mirror and feedback_mirror_model, whose build step runs make cells
   * - C4
     - iin and iout sit at agnd plus the conveyor offset (up to 396 mV at sf), up to 2.05 V at 3.0 V, above an output window top of avdd − 1.0 V
     - moderate
     - Pin levels are stated as agnd plus the offset in the README. The sf and fs crossings run the whole filter
     - ac and trim benches at the sf and fs crossings (doc/crossings.md)
   * - C5
     - Band-pass and band-reject terms from unit copies of the scaled node taps come out 2.5 dB low
     - minor
     - The X1 and X2 taps are moccii_feedback, whose 4/3 copy gives the unscaled term; the E tap stays at unity
     - cells/hammer_pole.spice; rows come with those outputs
   * - C6
     - Output noise rises about 1.19 times, so the dynamic range falls about 1.5 dB
     - minor (stretch)
     - The model's noise budget carries the copy gains
     - dynamic_range stretch row, from the model. Unmet with the first conveyor (58.8 dB at fast_hot); met at every corner since the conveyor runs 4.25 uA with 14/17 n mirrors (60.4 dB at fast_hot, doc/notes/noise-dynamic-range.md)
   * - C7
     - A moccii_feedback draws about 1.3 uA more than the 40 uA per conveyor
     - minor
     - Accepted; the power row holds the total
     - power row
   * - C8
     - The changed plan listed the first-cut cutoffs out of corner order, and the low end of the R·C span is 0.744, not 0.751, which moves the fast_hot code toward 29.4
     - minor
     - The bank unit was set from the simulated mid-code cutoffs (codes near 5 at slow_cold and 28 at fast_hot)
     - trim_range row at every corner

Review of the first cut
-----------------------

The first cut met every locked row at the three corners on the schematic. A review of it, run as a new user would (the ac sweep taken to 100 MHz, other mismatch draws, a larger photodiode, a code write and a burst after power-up, slow and fast supply ramps), found the cases below. Each names the run or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At mid-code, swept to 100 MHz, the response rose from about -60 dB near 0.5 MHz to -25.5 dB near 4.5 MHz at fast_hot, less than the 26 dB required at 150 kHz. The input current returns into agnd, whose 2.27 kohm resonance at 4.8 MHz put its voltage onto iout through the pin's capacitance and the conveyors' Y-to-X lag
     - serious
     - 256 pF directly on agnd and a 20 pF Miller capacitor in the buffer; the decoupling behind 1 kohm is gone (doc/notes/agnd-stopband-return.md). The stopband reads 43.3 dB at worst, at fast_hot, where the filter's own slope at 300 kHz sets it
     - project rows stopband (ac bench, 300 kHz to 100 MHz, at least 40 dB) and stopband_held (held bench, 150 kHz to 100 MHz at 0 and 85 C, at least 26 dB); agnd_zmax_ohm printed by the agnd bench
   * - K2
     - Other mismatch draws read the offset sigma as 0.225 to 0.249 uA against the README's 0.165 uA
     - moderate
     - The bench moccii_offset prints each conveyor output's offset; every Z+ term carried 84 to 91 nA, from both mirror sides. The mirrors went from 45/6 and 20/6 to 45/9 (p) and 20/12 (n) (doc/notes/moccii-offset.md). Power is unchanged at 1.27 mW. The n mirrors later became 14/17 at the same area, for the dynamic range
     - project rows conveyor_offset_zp1, conveyor_offset_feedback and conveyor_offset_input; `make offset-300`, recorded in the README
   * - K3
     - A 30 pF photodiode with a 1 Gohm shunt left agnd 52.7 degrees of margin at fast_hot
     - moderate
     - The photodiode model takes its capacitance as a parameter (cpd). The direct decoupling of K1 outweighs the negative capacitance that the source reflects onto agnd
     - project row agnd_stability_source (agnd bench at 2 pF and 60 pF): 74.4 degrees at worst
   * - K4
     - Mismatch was checked on the offset alone
     - moderate
     - Rows on 30 mismatch samples at typical; each sample picks its own code from its own mid-code cutoff
     - project rows cutoff_trimmed_mismatch, butterworth_shape_mismatch and dc_gain_mismatch
   * - K5
     - A code write after power-up had no row (DR8)
     - moderate
     - The bench codewrite writes code 16 to 12 at 400 us through the 1 kohm pin drivers with 10 ns edges, under a 10 kHz 2 uA tone, against a second run held at code 12. The write moves the nodes' DC charge as well as the signal's (doc/notes/filter-code-write.md)
     - project row code_write_settling (at most 50 us): 39.7 us at slow_cold
   * - K6
     - During the 20 us supply ramp iout swings to about four times full scale before settling
     - minor
     - Stated in the README's pin notes (8.9 uA at 16 us, under 0.05 uA by 60 us at typical)
     - powerup bench (no row)

With the planted fault bank_branch (integrator_2's largest branch typed as 23 units), cutoff_trimmed reads 4.13 % at typical and the fault is caught.

Review of the signed-off filter
-------------------------------

The signed-off filter (integrator_1 extracted, three corners) was run as a new user would, outside CI: other sources on iin, every code at the fast corner, full-range code writes, ripple on avdd, a fresh machine, and the import graph of the model. Every row it carried was met. The changed plan (a buffer conveyor for the source, off branches held at their node's level) was checked against these cases before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ac at code 16 with 2, 10 and 50 pF of source: 46.41, 46.63 and 47.93 kHz at typical (+3.3 %), +3.1 % at fast_hot. A part trimmed with a tester's probe misses by that much with its sensor
     - serious
     - The freed E-tap conveyor buffers the source: X on iin, Y on a quiet copy of agnd, its unit Z+ into sum, the input conveyor's X, where the feedback copies return. R_E is gone. The source's capacitance meets R_x outside the loop (doc/notes/filter-source-capacitance.md). The output's sign turned: iout now draws what the sensor draws
     - project row source_capacitance (source bench, shift from 2 to 50 pF at mid-code, at most 1 % at every corner); the datasheet gives the shift to 100 pF
   * - S2
     - ac at code 31 at fast_hot: no operating point (gmin and source stepping fail); codes 27 to 30 converge; the code-write bench failed whenever code 31 was on either side
     - serious
     - The drawn integrator_1 grouped the replica diode xmpcr with the five output pMOS cascodes, so the cascode row was extracted as 226 fingers of 0.98 um, an operating point that the solver found only at some codes. xmpcr now has its own group of 29 fingers, and no schematic device changed (doc/notes/filter-code-31-operating-point.md)
     - op_codes bench and project row op_every_code: no code fails, 0 of 32 at typical, slow_cold and fast_hot (`signoff sim signoff/hammer_pole.toml op_codes --samples 0 -j 3` on the changed banks); run once at the crossings
   * - S3
     - Write 0 to 31 settles in 48.8 us at typical and 61.5 us at slow_cold, against the 50 us that the datasheet tells the tester to wait
     - moderate
     - Bottom plates of the switched units are switched, top plates stay on agnd. An off branch holds its plates at hold, a replica conveyor's copy of the nodes' DC level, so it already carries its on-state charge (doc/notes/filter-code-write.md). integrator_1's layout follows
     - code_write_settling over 16 to 12, 0 to 31 and 15 to 16 at every corner, at most 50 us, with the codes read from the pins; the writes run once at the crossings
   * - S4
     - 10 mV on avdd moved iout by 0.7 to 1.5 nA at 10 kHz and up to 70 nA at a few MHz, and no figure stated it. The first bench read 48.4 to 49.5 dB from 10 Hz to 50 kHz
     - moderate
     - agnd's ripple reached the node wiring and the source, which return to avss. agnd's reference is filtered at about 21 kHz and the buffer's Y at about 5 kHz (doc/notes/agnd-supply-ripple.md, five attempts). The power-up tail is longer for it
     - psrr bench and project row supply_rejection (at least 50 dB from 10 Hz to 50 kHz at every corner); the datasheet's plot to 10 MHz
   * - S5
     - On a fresh machine `make test` needed scipy, pytest and matplotlib, which only .ci/run installed, and no command ran the filter
     - moderate
     - requirements.txt holds the Python packages. `make setup` installs them, and `make test` and `make sim` depend on it; .ci/run uses the same step. `make sim` runs the main benches at typical and prints their figures
     - the README's two commands, run with HOME unset and with an empty HOME; one `make sim` at typical
   * - S6
     - model/ and simulation/ imported each other (the shape measure and the noise table reader)
     - minor
     - The model works on numbers and arrays. The shape measure and the noise table reader stay in simulation/, and the benches call the model
     - pytest case test_model_imports_neither_simulation_nor_benches, which reads every module of model/

Review of the outputs plan
--------------------------

The plan for the band-pass, band-reject and high-pass outputs was worked through by reading, against the specification, before any of it was built. The faults it found, and the fix of each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - s³/D taken from the E tap: its Y sits at agnd and its X one shift above, so it carries 0.24 V / 57 kohm = 4.2 uA of DC (1 to 8 uA over process) into iout_hp and iout_br
     - serious
     - s³/D comes from two more unit Z+ copies of the input conveyor (zp2 to iout_hp, a new zp3 to iout_br), whose X current the loop holds at zero at DC. The E tap's conveyor became the input buffer
     - project rows offset_bp_nominal, offset_br_nominal and offset_hp_nominal (within 0.1 uA at every corner) and offset_bp, offset_br and offset_hp (sigma of 30 samples)
   * - O2
     - The plan's text gave the unscaled inner currents, so a reader would set the output weights 4/3 too high: +2.5 dB on the low-pass and a 12.6 dB notch
     - serious (text)
     - Node-tap copies at 2/3 and the low-pass tap's band-reject copy at 4/3, in the generator's table with the reason beside each (scripts/gen_conveyors.py), and pytest cases on the weights
     - dc_gain; notch_depth; the planted fault tap_copy (a node tap's 2/3 copy typed as 3/4) fails notch_depth
   * - O3
     - A lower R_x for the input conveyor needs 3 to 10 times its current; feedback summed into node 1 loses the s³ term
     - moderate
     - The buffer conveyor between source and summing node (signed-off filter review, S1)
     - source_capacitance; the outputs' rows
   * - O4
     - Code writes were timed by units changed; the step comes from branches switched on
     - minor
     - Writes 0 to 31 and 15 to 16 at every corner (signed-off filter review, S3)
     - code_write_settling
   * - O5
     - A notch depth of 1/ε is optimistic: the conveyors' output lag floors the null and random copy errors leave about 33 dB
     - minor
     - The model carries every conveyor's fitted output poles, and the notch's depth and frequency are rows. The lag proved larger than the plan's (mirror poles near 2 MHz, not 5 to 10 MHz), and a phase-lead resistor on nodes 1 and 2 now cancels most of it (doc/notes/filter-outputs.md)
     - notch_frequency, notch_depth, notch_depth_mismatch, model_notch
   * - O6
     - integrator_3 carries more than 4 × 59 units, so 1 : 2 : 4 is not a pure cell count
     - minor
     - The drawn banks keep the netlist's counts, and bank linearity is held on each drawn block
     - bank_linearity of integrator_2 and integrator_3 (signoff/integrator_2.toml, signoff/integrator_3.toml)

In the clean-clone sign-off of the built outputs every one of these rows was met at the three corners but offset_bp_nominal and offset_br_nominal (0.19 and 0.34 uA at slow_cold), which signoff/pending carries: the node taps are simulated as schematics while the integrators are extracted (doc/notes/filter-drawn-blocks.md). The planted fault tap_copy was caught.

A second reviewer, who was given only the specification and the changed plan, worked the plan again with a small numerical model of its equations and no transistor runs. Its faults, and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - R1
     - The buffer's Z+ reverses the sign of every output (iout draws what the sensor draws)
     - moderate
     - Kept and stated: the README's pin table and the datasheet give each output's sign. A Z- feed would restore the signed-off sign at about 30 nA more offset
     - the README's pin table
   * - R2
     - The buffer's R_x·C_s sets the top of the high-pass and band-reject outputs: with 50 pF the high-pass reads 3.4 to 4.1 dB low at 10 f_c
     - moderate
     - Stated: the rows read the outputs with the 10 pF photodiode model. The shift with 50 pF was not run on the new outputs
     - highpass_decade, bandreject_decade (10 pF)
   * - R3
     - Outputs tied to agnd return their currents into agnd above f_c and may cost stopband
     - moderate
     - `make tied` runs the low-pass rows with the other outputs tied. Its run on the drawn filter met every row it carries (README, Pins), with power 1.40 mW against 1.27 mW with the outputs read
     - `make tied`, run once outside CI
   * - R4
     - The notch floors near 31 to 36 dB from the output poles, lower with 1 % random copy errors
     - moderate
     - Found on the transistors too (about 30 dB at first). Fixed at its cause with the phase lead (O5 above and doc/notes/filter-outputs.md)
     - notch_depth, notch_depth_mismatch
   * - R5
     - Fixed extra units that do not track the node parasitics make the notch depend on the code
     - minor
     - Not changed: the rows hold at each corner's own pick, and the mismatch samples pick their own codes
     - notch_depth_mismatch
   * - R6
     - The new outputs' offsets are larger than the plan's (band-pass 0.12 to 0.15 uA)
     - minor
     - Measured, not budgeted: sigma rows on every output
     - offset_bp, offset_br, offset_hp
   * - R7
     - A full-range code write glitches the high-pass output by several times full scale
     - minor
     - The off branches already hold their node's level (S3), so a write moves only the signal's share. The code-write bench reads iout only
     - not covered on the other outputs
   * - R8
     - Text that would be misread (the single-tap band-pass peak, the buffer's noise)
     - minor
     - The README and the datasheet state the outputs as built
     - none

Review of the drawn filter
--------------------------

A review of the signed-off filter, with every leaf drawn and clean in DRC and LVS but only the three integrators simulated as drawn, found the cases D1 to D6. M1 is the one case of the review of the drawn-filter and macro plan that bears on the filter as drawn; the others (M2 to M4) belong to the drawn macro. Unless a row says otherwise, the figures are from the whole sign-off run here on 2026-12-25 (`make signoff`, every configuration side by side, every leaf of the filter simulated from its reduced extraction), whose results the README gives.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's g5v0d10v5 models depend on each finger's width, and the schematics wrote one wide device where the layouts drew fingers: the drawn moccii shifted X 228.9 mV above Y against its schematic's 235.2 mV, and the node taps read the difference as 0.19 uA (iout_bp) and 0.34 uA (iout_br) of DC at slow_cold
     - serious
     - Every transistor in cells/ and in what the generators type out is its drawn finger (w of one finger, m and mult the count, one finger's junctions), with the fingers that the layouts already drew; the layout scripts read each device's finger and count from the netlist (doc/notes/filter-drawn-fingers.md)
     - offset_bp_nominal and offset_br_nominal met, -0.0035 and -0.0202 uA at worst; LVS of every drawn block matches in its configuration; every GDS unchanged by the change (LayoutDiff); a test holds m equal to mult on every kit transistor in cells/
   * - D2
     - Magic gives every finger its own transistor (206 to 247 per conveyor against 41 in the schematic), and a sign-off with the conveyors extracted ran past 40 minutes
     - serious
     - layout/reduce.py merges parallel fingers (m = mult = count, mean junction areas), drops shorted dummies, merges identical MIM units (m = mf = count) and keeps every wiring capacitor; each drawn cell hands its reduced netlist to the sign-off with `extracted`, and `make extracted` writes them (doc/notes/reduced-extraction.md)
     - the reduction's known-answer tests (tests/test_reduce.py); the moccii window bench and the Z+ ac response to 100 MHz on the reduced and on Magic's netlist: the same figures to the printed digits at DC, 0.00033 dB and 0.0012 deg apart at ac, 5.8 to 7.4 s against 20.8 to 25.5 s of CPU
   * - D3
     - With bias keyed, the whole filter found no operating point at typical in the offset, ac and power benches, while the drawn bias converged alone
     - serious
     - The drawn bias is right at DC; ngspice's stepping lost its way on the matrix of five finger-by-finger extractions of bias (one in the filter, one in each ADC input stand-in). Its reduced extraction converges, with no nodeset and no change to the circuit or the layout; the offset bench reads the core current through a copy of the resistor driven from the labelled net nr (doc/notes/bias-in-filter.md)
     - op_every_code: no code fails at typical, slow_cold and fast_hot with every leaf drawn, nor at any of the seven crossings (`make crossings`, doc/crossings.md); every filter bench of the sign-off runs with bias extracted
   * - D4
     - Keying agnd made the sign-off read the bench's filter instance (net agnd) as an instance of the cell agnd and rewrite v(xdut.xint1.x) to a node that does not exist
     - moderate (a tool behaviour, true as read)
     - No bench net takes a drawn cell's name: the net on the filter's agnd pin is analog_ground in every bench; the pin of hammer_pole stays agnd (doc/notes/agnd-layout.md)
     - tests/test_bench_nets.py; every filter bench runs with agnd keyed; the 'tool:' row agnd_in_filter is gone
   * - D5
     - CI took 20 min 42 s and 132 CPU-minutes, and op_codes spent 409 s a corner reloading the netlist at every code
     - moderate
     - op_codes loads the filter once per corner and alters the code pins' sources between operating points; the reduced extractions of D2
     - op_codes 2 min 50 s of CPU at typical with every leaf drawn; the filter's configuration 893 s wall and 91 CPU-minutes in the run above; CI on a clean clone 10 min 58 s and 67.5 CPU-minutes, the filter's configuration 612 s and 59 CPU-minutes (README)
   * - D6
     - The trim-range row was met with no margin: slow_cold left exactly two spare codes, because the 28 fixed units were chosen for an R_x of 4 to 5 kohm and the drawn R_x is 6.2 to 7.7 kohm
     - moderate
     - 25 fixed units in integrator_1 (50 and 108 in the others), in the schematics and the drawn banks, so every pick moves up by three codes and the step at the picked code stays where it was (doc/notes/filter-trim-centring.md)
     - project row spare_codes (at least four at every corner): 5 at slow_cold, 13 at typical, 5 at fast_hot; trim_range 5 at worst; 4 at worst at the crossings (ss_low_passives, doc/crossings.md)
   * - M1
     - Merging fingers with their junction areas summed counts every junction N times, since ngspice's m copies the whole device; LVS drops ad, as, pd, ps and mult, so it would see neither this nor m without mult; cap_mim_m3_1 reads mf for its mismatch
     - serious
     - Mean areas with m = mult = N; MIM units with m = mf = N; the reduced and Magic's netlists compared on an ac run as well as at DC
     - tests/test_reduce.py (areas, m = mult, mf, every net's total capacitance); D2's comparison, in which the summed areas moved the Z+ -3 dB point from 5.29 to 7.06 MHz

Review of the drawn macro
-------------------------

M2 and M4 of the review of the drawn-filter and macro plan belong to the drawn macro, and layout/hammer_pole.py answers them. The drawn macro was then reviewed by a reviewer who had the specification, the plan, the design review and the built macro, and who worked cases by reading and by small scripts on the GDS, the LEF and the extraction, without simulation. Its findings are R-M1 to R-M8. The figures are from the macro's sign-off run here on 2026-12-25 (`signoff run signoff/hammer_pole_macro.toml`), from `make wiring` and from the script's own printout on the same layout (doc/notes/macro-layout.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - Metal 5 straps over a bank couple a supply into agnd's top plates and through their gaps into the nodes, and slow_cold had no spare-code margin left
     - serious
     - No top-level metal over a bank: the integrators' pins come to their lower edge, the straps run over the channel's top only, and every node and sum runs between agnd shields; the fixed units were re-centred (D6)
     - the project row macro_spare_codes on the whole extracted macro: 5 at slow_cold and fast_hot, 13 at typical; the wiring from the macro's extraction, 156 fF on sum and 81 to 108 fF on the nodes, now the wire loads of signoff/hammer_pole.toml
   * - M4
     - 1 ohm of agnd metal costs 4 to 10 % of the area and buys nothing, and no run sees it
     - moderate
     - Budget 10 ohm; a 14 um metal 4 trunk in the channel, a 12 um line down from agnd, metal 4 risers to every pin; the script computes each branch from its widths, lengths and via cuts with the kit's high-resistance sheet and via values at 85 C, and prints it
     - the script's printout: 8.89 ohm at worst, to integrator_1, from agnd's buffer; its known-answer tests (tests/test_macro.py)
   * - R-M1
     - The LEF obstructed every metal over the whole macro, pins included, so a chip's router finds no access point on any pin
     - moderate
     - Each pin is cut out of its own layer's obstruction, with 0.3 um clear on either side along its edge
     - the LEF check of the macro's configuration (pins on their nets, all metal under a pin or an obstruction); the LEF test of tests/test_macro.py
   * - R-M2
     - The agnd branches started at agnd's pin and left out the buffer's own 1.2 um metal 3 column from its output rows, 2.1 to 3.7 ohm, which put the farthest branch at 11.4 to 13 ohm from the buffer
     - minor
     - A metal 4 strap over that column from the top output row down (layout/agnd.py), and the script counts it from the drawn strap and column (0.84 ohm); the res_50k agnd heads get longer metal 1 and fuller via stacks
     - the printout: 8.89 ohm at worst from the buffer; DRC and LVS of agnd and of the macro
   * - R-M3
     - Below each integrator's agnd stub the integrators' bias columns ran 1.1 um beside sum for about 15 um, against the note's claim that they only cross
     - minor
     - Every agnd pin's metal 3 column runs the whole way to the trunk under its riser, so it stands between sum and the bias column
     - the extraction: sum to ib_int1 0.17 fF (was 0.95 fF); the note
   * - R-M4
     - Where a leaf's pins sit 0.4 um apart, sum runs beside node1 to node3 for 20 to 30 um on the columns, and node1 beside iout_hp
     - none (2.6 to 3.0 fF, 0.14 nA at 50 kHz)
     - No layout change; the note says so
     - the extraction's couplings in the note
   * - R-M5
     - trim0 ran on the track next to ib_int3 for 306 um (17 fF), so a code edge could step an integrator's bias gate, and no run sees it because the wire loads are lumped to avss
     - minor
     - An agnd shield between the code and the integrators' bias lines
     - the channel's track list; the extraction
   * - R-M6
     - At the sensor's edge iin's pin sat 2 um from trim4's, with the shield between them stopping 3 um short of the boundary
     - minor
     - The shields on either side of the code run to the boundary
     - the drawn channel; DRC and the LEF check
   * - R-M7
     - Each supply was one 3.6 um metal 5 strap fed at one edge through two via4 cuts, about 16.7 ohm end to end at 85 C, and no run sees its drop
     - minor
     - 6 um straps with nine via4 cuts at each pin; the script prints each strap's resistance (9.9 ohm end to end)
     - the printout; the note gives the drop as not simulated
   * - R-M8
     - The LEF pins carried no antenna data, so a chip's antenna check cannot see the 4.5 um2 of gate behind each trim pin
     - minor
     - The script sums the gate area behind each pin from the schematics and writes ANTENNAGATEAREA (diffusion areas are not written)
     - the known-answer test of the gate sum (tests/test_macro.py)
   * - DOC1
     - The stretch held-code row was called met over the ranges but fails at 85 C with typical transistors at 3.6 V. The source shift was given for cpd as if on iin
     - minor
     - Both restated
     - README, datasheet, crossings
