# Supply ripple reached the output through agnd

agnd is 0.55 of avdd, buffered, so it carries 0.55 of any ripple on avdd. Everything inside the filter returns to agnd and moves with it, which the plan counted on. Two things return to avss instead: the source (the photodiode's anode) and the parasitic capacitance of the node wiring, estimated at 0.55 pF per unit of bank scale on the undrawn banks and extracted on integrator_1. agnd's ripple across these capacitances is a current into the filter that rises with frequency.

The psrr bench (ac on the filter's avdd, the ADC's supply held, 10 pF source, code 16) gave on the signed-off filter a least rejection of 48.4, 49.5 and 48.8 dB from 10 Hz to 50 kHz at typical, slow_cold and fast_hot, against the project row supply_rejection (at least 50 dB). With the source buffered (doc/notes/filter-source-capacitance.md) it fell to 41.0 dB at typical, because the loop no longer held iin and the source saw the full 0.55 of the ripple.

## Runs that found the paths

A scratch copy of the top cell gave each block its own supply pin, and the bench put the ripple on one pin at a time (typical, schematic): bias 81.2 dB, agnd buffer 47.5 dB, conveyors 66.8 dB, integrators 62.7 dB, hold replica 136.7 dB. Taking the photodiode down to 0.2 pF left 48.9 dB, so the wiring capacitance carried a path of its own beside the source's.

## Attempts

Each attempt ran the psrr bench at typical (schematic, scratch configuration) and the powerup bench with agnd and node 1 saved. The power-up figures are the output's peak during the 20 us ramp and the last time before 100 us (where the tone starts) that it stood above 0.5 uA and 0.05 uA.

| Attempt | Change | Least rejection, typical | Power-up |
|---|---|---|---|
| 1 | 1 Mohm and 30 pF (5 kHz) in front of the buffer's Y only | 48.8 dB | not run |
| 2 | 1 Mohm and 30 pF in front of the agnd buffer's input | 53.4 dB (54.4 slow_cold, 52.0 fast_hot, whole sign-off met) | 20.2 uA at 44 us, ringing to about 100 us. agnd lagged the ramp by 30 us, and node 1 fell to 0 V |
| 3 | agnd at 7.5 pF (21 kHz), the buffer's Y at 30 pF (5 kHz) | 53.1 dB (54.3 slow_cold, 51.4 fast_hot) | 15.8 uA at 24 us, under 0.5 uA from 52 us, under 0.05 uA from 100 us |
| 4 | agnd at 4 pF (40 kHz), the buffer's Y at 30 pF | 51.1 dB | 12.4 uA at 20 us, 44 us, 94 us |
| 5 | agnd at 7.5 pF, the buffer's Y at 10 pF (15 kHz) | 51.1 dB (at 24 kHz) | 15.8 uA at 24 us, 58 us, 76 us |

## Fix

Attempt 3 is kept. The agnd buffer senses the divider's tap through ten straight res_high_po segments (100 um by 0.35 um, about 1 Mohm) with 7.5 pF to avss, and the input buffer's Y senses agnd through the same resistor with 30 pF to avss. agnd keeps the divider's DC level and follows the supply within about 8 us, and iin holds still against avss from 5 kHz up.

The price is at power-up. The source's capacitance carries a current while iin settles to its level, so the output takes about 100 us to come within 0.05 uA, where the signed-off filter took 52 us, and the ADC must discard the first 100 us. A larger source stretches this tail in proportion.

The rejection at 1 kHz stayed near 71 dB in every attempt, so another path remains there, which was not traced. The filters' resistors add their noise to agnd and to the buffer's Y below the corners, and it reaches iout only through the same capacitances to avss, so the model's agnd term stays near 0.02 nA of the 1.24 nA total.
