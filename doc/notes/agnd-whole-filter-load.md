# agnd loop against the whole filter's admittance

In the whole filter with its photodiode the buffer kept only 34 degrees at typical (21 at ff_cold), crossing over near 2.8 MHz. The block bench still read 70 degrees, because its stand-in load did not carry the conveyors' phase.

We measured the admittance on agnd with agnd forced by an ideal source in a scratch copy of the filter (conveyors before the 3/4 current scaling):

| Frequency | typical C (pF) | typical G (uS) | slow_cold G (uS) | fast_hot G (uS) |
|---|---|---|---|---|
| 1 kHz | -20 | 0.3 | 0.3 | 0.4 |
| 60 kHz | -31 | -0.6 | -1.3 | 0.9 |
| 1 MHz | -21 | -87 | -116 | -62 |
| 2.5 MHz | -5 | -357 | -374 | -305 |
| 4 MHz | +8 | -483 | -397 | -515 |
| 10 MHz | +8 | +296 | +251 | +247 |

The negative conductance is the larger fault. The 28.8 pF directly on agnd left almost no net capacitance from 100 kHz to 2 MHz, and the 1 kohm and 39 pF branch gave about 0.5 mS at 4 MHz, which only cancelled the filter's -0.48 mS.

The fix:
- All decoupling now sits behind the 1 kohm (102 pF, two 160 um units). Below 1.5 MHz it holds the net capacitance near +70 pF, and above it the branch gives about 1 mS, twice the filter's peak negative conductance. Capacitance directly on agnd lowered the output pole and cost about 10 degrees per 14 pF, so there is none.
- The Miller zero resistor went from l = 10 to l = 14 (2 to 3 degrees at the fast corners).
- The stand-in in the block testbench is now a fit to the measured admittance (a second-order lag near 6.6 MHz and a pole at 2.35 MHz on -28.8 pF). It still reads up to 11 degrees above the whole-filter testbench (sf), so the whole-filter figure is the one to trust.

The whole-filter testbench now gives at least 73 degrees at every corner (ff_cold is the lowest). The margin holds with the tap one segment either way and two segments down. Two segments up (0.65·avdd) the input pair runs out of headroom at 3.0 V, and this is a range limit of the buffer rather than of its compensation.
