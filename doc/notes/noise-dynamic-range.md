# Dynamic range short of the stretch goal at typical and fast_hot

The stretch row dynamic_range asks at least 60 dB: the rms of a 2 uA-peak sine against the output noise from 1 Hz to 100 kHz, from the model built on block .noise runs. With the first conveyor (5 uA in the X pair and every mirror, n mirrors 20/12) the noise bench gave 59.99 dB at typical, 58.84 dB at fast_hot and 60.84 dB at slow_cold. The whole-filter .noise run at typical gave 60.003 dB, within 0.02 dB of the model.

## Cause

The output noise is mostly white noise of the conveyors' Z+ outputs. The low-pass tap's 4/3 output drives iout directly at every frequency, and the 4/3 feedback outputs into iin pass the whole passband. The conveyors gave 1.38 of the 1.42 nA at typical, and the 50 kohm resistors only 0.30 nA.

In the feedback conveyor's 4/3 output, integrated from 1 Hz to 100 kHz at typical with an ideal 5 uA bias, the mirror devices carried 78 % of the noise power (0.775 nA in all):

| Device | Share |
|---|---|
| xmnm (n-mirror input) | 32 % |
| xmn_zp2 (n-mirror output) | 24 % |
| xmpm (p-mirror input) | 13 % |
| xmp_zp2 (p-mirror output) | 10 % |
| translinear loop and followers | the rest |

Each mirror carries the class-AB quiescent current on both sides, and both sides' channel noise adds at the output. A mirror's noise current goes with its gm, so it falls with less quiescent current or with a lower gm/I at the same current. Flicker noise is a small part. fast_hot sits about 1.1 dB below typical; the rise of kT from 27 to 85 C accounts for 0.8 dB of it, and the rest was not split.

## Attempts

Each attempt changed cells/moccii.spice (all three conveyor variants follow it), rebuilt integrator_1's layout and ran the noise bench; the kept ones also ran the window bench and the whole sign-off. Figures are dynamic_range_db from `signoff sim signoff/hammer_pole.toml noise --corner CORNER`.

| Attempt | Change | typical | slow_cold | fast_hot | Other rows |
|---|---|---|---|---|---|
| 1 | n mirrors 20/18 (longer, same width) | not run | not run | 59.85 dB | fast_hot picked code 28, three spare codes |
| 2 | n mirrors 28/17 (twice the area) | not run | not run | 59.38 dB | |
| 2b | p mirrors at twice the area | not run | not run | 58.92 dB | the p gate node is the level-shift follower's load |
| 3 | n mirrors 14/17 (same area, lower gm/I) | 61.20 dB | 62.04 dB | 60.06 dB | conveyor_window_beta_low 0.98407 at slow_cold (at least 0.985): mirror_n rises with the n mirrors' Vgs and squeezes the pMOS X device at the window's low end |
| 3b | n mirrors 10/24 | | | | the noise run stopped with an ngspice error, not traced further |
| 4 | X pair 0.75 times as wide (3.75 uA), with 3 | 61.78 dB | 62.63 dB | 60.62 dB | every row met, but cutoff_held_stretch 3.99 % at typical, 85 C (at most 4) |
| 5 | X pair 0.85 times as wide (4.25 uA), with 3 | 61.51 dB | 62.35 dB | 60.37 dB | every row met; kept |

Attempts 1 to 2b ran at fast_hot only, the corner that missed most. Larger mirrors (1, 2, 2b) did not help: they lower the noise only through gm/I, and area alone moves gm/I little in weak inversion. The held stretch row of attempt 4 read high not from more drift (0 to 85 C moved the cutoff by 4.3 % in both) but because that code's trim residue sat at −0.94 %, on the side where the 85 C drift adds.

## Fix

The X pair is 0.85 times as wide as before (85 and 170 um against followers of 50 and 100 um), so the translinear loop sets 4.25 uA in the X pair and every mirror. The n mirrors are 14/17 in place of 20/12 (the same 238 um² for the offset), with a lower gm/I. The replica that biases the pMOS cascodes was widened to 26.5 um to keep the input's current density. The lower current also lowers the mirror_n level, which brings the window's low end back: conveyor_window_beta_low is 0.987 at slow_cold.

The whole sign-off (`make signoff`, integrator_1 extracted) then gave a dynamic range of 61.51 dB at typical, 62.35 dB at slow_cold and 60.37 dB at fast_hot, and every row met. What moved:

| Figure | Before | After |
|---|---|---|
| output offset sigma, 30 samples | 0.146 uA | 0.103 uA |
| power at typical | 1.27 mW | 1.17 mW |
| THD, 10 kHz (slow_cold) | −71.3 dB | −68.0 dB |
| node swing at 45 kHz (slow_cold) | 140.1 mV | 145.5 mV (at most 150) |
| Butterworth shape (fast_hot) | 0.24 dB | 0.39 dB |
| held cutoff, worst of 0 and 85 C | 2.61 % | 2.90 % |
| R_x in the window bench | 5.1 to 6.4 kohm | 6.1 to 7.6 kohm |
| integrator_1 layout area | 101,326 um² | 122,240 um² |

R_x now lies further above the plan's 4 to 5 kohm, which signoff/pending lists. The trim takes up R_x at 27 C, and R_x tracks the bias current, which follows the resistor and temperature. The node-swing margin is now 4.5 mV at slow_cold.

The operating point of the code-write bench failed with KLU at all three corners after this change, while every other bench converged. Its cause and fix are in the note on the operating point of the whole filter.
