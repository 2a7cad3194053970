# Shape error with integrator_1 extracted

Once the resistor matched (filter-resistor-segments), the extracted integrator_1 still left 0.77 dB of shape error at typical, against 0.26 dB on the schematic. The extraction puts 0.55 pF of wiring, plate edges and conveyor input on node 1 and 0.16 pF on X, where the schematic had 0.2 pF and 0.05 pF estimates on every integrator. A schematic run with 0.5 pF more on node 1 alone raised the shape error from 0.26 to 0.53 dB, while the same on node 2 did nothing and 1 pF on node 3 lowered it to 0.12 dB. The response sat above the Butterworth just below the cutoff and fell faster above it (-0.49 dB at three times the cutoff), a Q slightly high.

Two changes fixed it:
- The undrawn integrators take their wire-load estimate from the drawn one, scaled with their bank (0.55 pF per unit of bank scale on the node, 0.16 pF on X), so the node capacitances stay in ratio.
- integrator_3 carries four fixed units more than 4 × 28. The conveyors' output lag and the node loads that do not scale (tap inputs, conveyor wiring) raise Q, and more capacitance on the slowest node brings it back.

With integrator_1 extracted, two to five extra units gave these shape errors (ac bench, --samples 0):

| extra units | slow_cold | typical | fast_hot |
|---|---|---|---|
| 2 | 0.07 dB | 0.26 dB | 0.41 dB |
| 3 | 0.15 dB | 0.16 dB | 0.29 dB |
| 4 | 0.24 dB | 0.08 dB | 0.20 dB |
| 5 | 0.33 dB | 0.17 dB | 0.09 dB |

We took four. The capacitance ratio of integrator_3 then moves by 0.5 % over the code range, which the trim absorbs.
