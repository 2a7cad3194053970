# moccii conveyor

## Design

The conveyor is a class-AB second-generation current conveyor with a mixed translinear input. Y drives an nMOS and a pMOS source follower at 2.5 uA each. The followers drive the gates of the complementary X pair, which is twice as wide, so the loop sets 5 uA of quiescent current in each X device. The drain currents of the X pair are mirrored to the outputs: each Z+ output has one mirror on each side, and Z- has a turn-around mirror on each side in front of its output mirror.

Every loop device runs in weak inversion (gm/I near 19 at 27 C). The loop nMOS devices sit in isolated p-wells with body tied to source, and the loop pMOS devices have their wells tied to source.

The whole bias comes from the ibias pin, a pMOS diode from which the bias block sinks 5 uA. The pMOS follower current returns through the nMOS diode that makes bias_n, and the nMOS follower current runs the branch that makes casc_p, so neither costs an extra branch.

| Pin | Direction | Level | Function |
|---|---|---|---|
| y | in | X minus the offset below | high-impedance voltage input |
| x | in/out | agnd | forces Y plus the offset, I_X is the current out of the pin |
| zp1, zp2 | out | capacitor node | source +I_X |
| zn | out | agnd | sources -I_X (sinks I_X) |
| ibias | in | about avdd - 1.2 V | 5 uA sunk by the bias block |
| avdd, avss | supply | 3.0 to 3.6 V | |

### Headroom

A plain pMOS diode at the top of the X nMOS would hold its drain a full Vsg (1.31 V at 6.6 uA, slow_cold) below avdd. With the Y window floor set by the nMOS follower and its sink, that leaves no room at 3.0 V. The pMOS input mirror is therefore level-shifted: an nMOS follower from the drain node (drain_p) drives the mirror gate, so drain_p sits Vsg_p - Vgs_n (about 0.45 V) below avdd. The X window is then limited at the bottom by the nMOS mirror input (a low-voltage cascode input near 1.0 V) and the Y window by the follower sinks and sources.

The level-shift loop is compensated by a 50 kohm res_high_po in series with one 17 um MIM unit on drain_p. The resistor and capacitor give a zero that cancels the follower pole on the large mirror_p node. The follower transconductance comes from the same PTAT-over-resistor bias, so the cancellation holds over corners.

The output pMOS mirror devices are biased through casc_p, which comes from a half-size replica of the level-shifted input loaded by a diode-connected cascode. Their drains therefore sit at the drain voltage of the input device at every corner.

### Sizes

| Group | Size | Reason |
|---|---|---|
| nMOS follower, nMOS X device | 50/1, 100/1 | weak inversion, twice the width in the X device for 5 uA |
| pMOS follower, pMOS X device | 100/1, 200/1 | weak inversion, same ratio |
| pMOS mirrors | 45/6 (270 um2) | gm/I near 10, offset of 0.075 uA per Z+ output, long for flicker noise |
| nMOS mirrors | 20/6 (120 um2) | same |
| cascodes | 45/1 (p), 20/1 (n) | same current density as the level-shift replica |
| turn-around mirrors of Z- | half width at 2.5 uA | supply budget |
| follower sinks | 20/2 | saturated down to about 0.1 V |

## agnd fraction

The window sweep was repeated over Y ± 0.215 V (X ± 195 mV, so the 30 mV of spare is inside the sweep) with agnd stepped from 0.40 to 0.725 of avdd in steps of 0.0125. A point passes when the tracking error stays under 3 mV, beta stays at or above 0.985 and the alpha error under 2 %.

| Corner | Passing agnd/avdd | Centre |
|---|---|---|
| slow_cold | 0.5125 to 0.575 | 0.544 |
| typical | 0.4375 to 0.6375 | 0.538 |
| fast_hot | below 0.40 to 0.675 | at least 0.54 |
| fast_hot_low | 0.45 to 0.6125 | 0.531 |
| ss_hot | 0.475 to 0.60 | 0.538 |
| ff_cold | 0.475 to 0.60 | 0.538 |
| sf | 0.50 to 0.575 | 0.538 |
| fs | 0.475 to 0.575 | 0.525 |

Every corner passes from 0.5125 to 0.575, so we set agnd at 0.545 of avdd. At slow_cold that leaves about 95 mV of agnd error on each side beyond the 30 mV spare, resolved to one step (37 mV). Both benches use k = 0.545.

## Results

All figures come from the schematic (no wire loads yet). The window figures are printed by the window bench (Y swept over its centre ± 0.2 V) and the others by the characterisation bench. Both use a fixed 5 uA stand-in for the bias block.

| Figure | typical | slow_cold | fast_hot | fast_hot_low | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| offset_v_mv | 234.7 | 260.9 | 192.1 | 193.3 | 216.5 | 238.1 | 396.3 | 74.2 |
| window_x_error_mv | 1.56 | 1.95 | 1.59 | 1.99 | 2.13 | 1.66 | 2.04 | 1.74 |
| window_beta_min | 0.9906 | 0.9897 | 0.9900 | 0.9880 | 0.9885 | 0.9895 | 0.9885 | 0.9898 |
| window_beta_max | 0.9959 | 0.9933 | 0.9996 | 0.9963 | 0.9920 | 0.9971 | 0.9924 | 0.9944 |
| window_alpha_error_pct | 0.34 | 0.31 | 0.40 | 0.41 | 0.35 | 0.35 | 0.28 | 0.83 |
| window_iy_na | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| window_rx_ohm | 5444 | 5069 | 6304 | 6388 | 6433 | 5036 | 5456 | 5524 |
| rx_ohm | 5444 | 5081 | 6318 | 6404 | | | | |
| alpha_zp1, alpha_zp2 | 0.9978 | 0.9978 | 0.9976 | 0.9975 | | | | |
| alpha_zn | -0.9982 | -0.9980 | -0.9983 | -0.9980 | | | | |
| alpha_pole_mhz | 13.0 | 15.8 | 10.2 | 10.1 | | | | |
| alpha_peaking_db | 0.06 | 0.00 | 0.40 | 0.44 | | | | |
| rout_zp1_mohm | 505 | 479 | 531 | 454 | | | | |
| beta | 0.9906 | 0.9900 | 0.9904 | 0.9884 | | | | |
| idd_ua | 39.1 | 38.4 | 39.8 | 39.3 | | | | |
| iq_ua | 4.79 | 4.69 | 4.89 | 4.83 | | | | |

window_x_error_mv and the window beta are taken on V(x) + R_x·I_X, with R_x measured at the centre by a 0.5 uA step. The divider of R_x with the 50 kohm load (about 20 mV at the ends of the sweep) is then removed, and a clipped window shows as a large error and a falling beta. In the agnd scan, the first step beyond the passing range pulled window_beta_min to 0.966 to 0.984 while the tracking error rose only to 2.3 to 3.2 mV, so beta is the sharper sign of a clip. Further out the error grows to tens of mV. alpha_zn is signed (the inverting copy reads near -1).

We propose these limits for a project row on the window bench at every corner: window_x_error_mv at most 3, window_beta_min at least 0.985, window_beta_max at most 1.01, window_alpha_error_pct at most 2, window_iy_na at most 1.

### Against the budgets

- Supply current meets 40 uA with 0.2 uA to spare at fast_hot.
- R_x is 5.1 to 6.4 kohm with the fixed 5 uA stand-in, above the 4 to 5 kohm budget by up to 1.4 kohm and moving 26 % between corners. With the stand-in scaled as the bias block will scale it (T/R), R_x was 6.18 kohm at slow_cold (3.84 uA in the X pair) and 4.75 kohm at fast_hot (6.53 uA), so R_x/R stays within 0.109 to 0.113. R_x tracks the resistor as planned, but its absolute value moves 30 %. The deeper weak inversion that would bring R_x to 4.5 kohm needs about 6 uA in the X pair and every output, which the supply budget does not allow. With that scaled stand-in the supply current at fast_hot rises to 53 uA.
- beta misses the 1 % budget by up to 0.2 % (0.988 at fast_hot_low, ss_hot and sf). The deficit is spread over drain-induced barrier lowering in the four loop devices. Doubling their channel lengths gained only 0.2 %, and ideal follower bias currents gained 0.05 %.
- alpha meets 2 % and moves 0.03 % between corners. The Z outputs carry 4.7 to 4.9 uA.
- The alpha pole is 10 to 16 MHz, above the 5 to 10 MHz the offset sizing predicted, because the level-shift loop is fast once compensated.
- The systematic X offset runs from 74 mV (fs) to 396 mV (sf). It is common to every conveyor, but the Y level of the capacitor nodes moves with it.
- Offset under mismatch was not simulated here.

### Simulation notes

Every operating point, and every point of the DC sweep, converged through ngspice's dynamic gmin stepping in the compatibility mode that the header uses. None fell back to the transient operating point. A reduced deck (the conveyor core alone) needed gmin stepping at every sweep point with ngbehavior set to hsa and only at the first with ps, so the compatibility mode is involved. We have not found the cause.

## Later changes

The sizes above are the first cut's. Two later changes moved them:

- For the offset, the mirrors went to 45/9 (p) and 20/12 (n) (note on the output offset).
- For the dynamic range, the X pair went to 85/1 (n) and 170/1 (p), 0.85 times as wide, so the loop sets 4.25 uA in the X pair and every mirror, and the n mirrors went to 14/17 at the same area with a lower gm/I. The replica of the level-shifted input went to 26.5 um to keep its current density (note on the dynamic range).

The characterisation bench on moccii after both (`signoff sim signoff/hammer_pole.toml moccii_char --corner CORNER`, schematic, fixed 5 uA stand-in):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| idd_ua | 35.3 | 34.6 | 35.9 |
| iq_ua | 4.02 | 3.94 | 4.12 |
| rx_ohm | 6521 | 6102 | 7563 |
| alpha_zp1, alpha_zp2 | 0.9982 | 0.9980 | 0.9985 |
| alpha_pole_mhz | 5.90 | 5.80 | 5.56 |
| rout_zp1_mohm | 286 | 280 | 292 |
| beta | 0.9901 | 0.9892 | 0.9899 |

moccii_feedback, with its 4/3 output, draws 37.2 uA at fast_hot (the same bench's deck with the cell swapped, run once by hand). The window rows are in the sign-off (smallest beta 0.987 at slow_cold).
