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
     - offset row (30 samples). A conveyor bench printing each output's offset sigma is not built yet and stands in signoff/pending
   * - DR2
     - Model agreement at any corner: the diode-node poles (5 to 10 MHz) and the iin pole raise the cutoff by 2.2 to 2.6 %, which a scalar alpha misses
     - serious
     - The model carries alpha(s) with a fitted pole for each output, and the iin pole
     - model_agreement row and a pytest case with a known shift from an added pole. The model is not built yet, so both stand in signoff/pending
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
     - 28 fixed units, U near 0.70 pF; the corner movement of alpha and R_x is bounded
     - trim_range row at every corner
   * - DR8
     - Code write after power-up (16 then 12): floating bottom plates ride to 1.35 V and kick every node by -0.37 V
     - moderate
     - Changeover switches: an off plate is tied to its own node, an on plate to agnd
     - the bank netlist; a settling row for a code write is not built yet and stands in signoff/pending
   * - DR9
     - A dead reference reads settle_us near 0 against its own final value; an offset sample whose operating point falls back to a transient reads a settling state
     - serious
     - settle_us is timed against the current that the corner should reach; the transient fallback is off; the offset bench prints agnd for every sample
     - reference_startup row, the fault entry that removes the start-up device, ``optran 1 1 1 0 0 0`` in the sign-off configuration with a pytest case on a deck whose operating point fails
   * - DR10
     - The planned faults named rows that they do not fail
     - moderate
     - The feedback mirror fault names butterworth_shape and the bank fault names cutoff_trimmed
     - the fault entries, when built (listed in signoff/pending until then)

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
     - The agnd phase margin is measured in the whole transistor filter with its photodiode, at every corner
     - agnd_stability row (benches/agnd.sp)
   * - R2
     - 2 uA near 56 kHz at typical: node 1 swings 2.91 uA × (50 + 4.5) kohm = 158 mV, over the specification's 150 mV, and no row measures it
     - serious
     - Not fixed yet. Scaling the inner currents (0.8 into node 1, 1.25 in the feedback and output copies) would bring it to 144 mV at slow_cold, but that changes the conveyor's outputs and needs its own review first
     - project row node_swing, missed and listed in signoff/pending
   * - R3
     - ff, 85 C, 3.0 V is never simulated, where the reference runs about 1.36 times its typical current with low resistors and the mirrors need their largest saturation voltages at the lowest supply
     - moderate
     - Added to the crossings that every block's shortest bench runs before the corners close (fast_hot_low)
     - the block benches run at fast_hot_low outside CI (doc/crossings.md)
