# Rows that moved when more blocks were simulated extracted

integrator_2 and integrator_3 are drawn and every filter bench simulated them extracted, as it did integrator_1, while the top-level conveyors, bias and agnd, drawn and signed off alone, stayed schematics in the filter's benches. Every leaf is now simulated from its reduced extraction; the note "Rows that moved with every leaf drawn" gives that step. The sections below record the earlier steps as they were run.

## integrator_2 and integrator_3

The extracted banks carry more capacitance on their nodes than the wire loads that stood for them: 2.23 pF on integrator_2's node and 4.41 pF on integrator_3's at code 16 and typical, against estimates of 1.1 and 2.2 pF. integrator_1's extraction adds 1.24 pF measured the same way, so the three keep close to their 1 : 2 : 4. The runs below are `signoff sim signoff/hammer_pole.toml BENCH --samples 0`, before the outputs and the lead resistors were built.

| Row | Schematic integrator_2 and 3 | Extracted |
|---|---|---|
| mid-code cutoff at typical (ac) | 45.71 kHz | 44.71 kHz |
| shape error at typical (ac) | 0.094 dB | 0.190 dB |
| cutoff_held_stretch (held), worst | 2.92 % | 3.74 % (slow_cold, 85 C) |
| supply_rejection (psrr), worst | 50.6 dB (fast_hot) | 52.5 dB (fast_hot) |

The cutoff falls by the added capacitance, which the trim takes up. The held cutoff moved toward its 4 % stretch limit; the larger share of junction and wiring capacitance on the nodes, which does not follow the MIM units over temperature, is the likely cause, and it was not traced further. The supply rejection rose: the extraction splits the banks' wiring capacitance between agnd and avss (0.36 and 0.21 pF on integrator_1's bank), where the estimates put all of it on avss. At the crossings the supply rejection had read 49.73 dB at ss_low_passives with the estimated loads, and read 51.42 dB at worst with the banks extracted. With every leaf drawn the crossings read 50.8 dB at worst, at sf (doc/crossings.md).

## The top-level conveyors

Extracted, the drawn conveyor's Y-to-X shift is about 6 mV less than the schematic's (228.9 against 235.2 mV at typical, signoff/conveyors.toml). With the integrators extracted and the node taps as schematics, that difference reads as DC on the outputs that the taps feed: 0.10 to 0.19 uA on iout_bp, 0.18 to 0.34 uA on iout_br and 0.09 to 0.16 uA on iout over the corners (offset bench). With the four conveyor cells extracted as well, the same bench read at most 0.02 uA on every output, and the X ports' largest distance from agnd fell from 7.3 to 0.3 mV. A whole sign-off with the conveyors extracted took more than 40 minutes, because the extraction gives each finger its own transistor and the filter holds nine conveyors, so the filter's configuration kept their schematics until the schematics were written in drawn fingers and the extractions reduced (notes "Schematics in drawn fingers" and "Reduced extraction"); the two output offset rows are now met.

## bias and agnd

With bias drawn, the whole filter's operating point was not found at typical in the offset, ac and power benches, though the same decks converge with the schematic bias and the drawn bias converges alone (doc/notes/bias-layout.md). With agnd drawn, the sign-off read the filter's instance as one of agnd and rewrote the probes below it (doc/notes/agnd-layout.md). Both blocks pass their own configurations, with the bias drawn under agnd's bench. Both are now simulated as drawn in the filter: the bench net on agnd's pin is analog_ground, and bias converges from its reduced extraction (note "The drawn bias in the whole filter").
