# Filter model: DC gain of the first fit

The first model built from the block runs read a DC gain of -0.081 dB at typical against -0.0015 dB from the transistors, while its cutoff came within 0.6 % of theirs. Two fits caused it.

- The bank admittance was read at 50 kHz as a capacitance with a conductance beside it. The conductance (52 nS on node 1 at mid-code) is the loss of the switches and plates, which grows as f², so a fixed conductance drew about 0.3 % of each node's current at DC. The bank is now a capacitance behind a series resistance, taken exactly from the admittance at 50 kHz (R_s near 550 ohm on node 1, 120 ohm on node 3), and draws nothing at DC.
- Each output's DC current gain was taken from the same least-squares line over 10 kHz to 1 MHz as its pole. The mirrors' peaking bends Re(1/α) above a few hundred kHz, and the fitted gain came out 0.2 % high (1.0003 against 0.9981 at 100 Hz). The DC gain now comes from the lowest frequency, and the line over the band gives the pole alone.

With both changes the model's DC gain agrees to within 0.0001 dB, and the resistor that the integrator_2 and integrator_3 runs give (49,995 ohm) equals the one from the res_50k run. Their X capacitance reads 0.162 pF against the 0.16 pF wire-load estimate in the netlist.

The drawn integrator_1 reads an effective X capacitance of -0.08 pF at typical. Its conveyor lags about 12 ns more than the schematic conveyor of the block run, and the fit, which divides by the schematic conveyor's α, puts that lag on X. We kept the effective value because the loop sees the same transconductance either way.

## A lead in the band at some mismatch draws

`make crossings` on the 4.25 uA conveyor lost 3 of the 30 mismatch samples of the trim bench at sf: the model stopped with "current gain leads in phase (fitted pole -2.831e+08 Hz)". The fit took α(s) as a pole and refused a lead. Read from those samples' block runs, the input conveyor's in-band lag is small (its fitted first-order term gives 4.6 degrees at 1 MHz on average over the sf draws, with a spread of 2.8 degrees), and at the failing draws it turns into a lead of up to 3.4 degrees, still turning to -89 degrees at 5 MHz. The feedback conveyor lags 24.5 degrees at 1 MHz with a spread of 0.5 degrees and never failed. The signed term is a real property of those draws, not a garbled run.

Fix: the fit keeps the sign of the first-order term. A lag stays a pole; a lead becomes the zero α_0 (1 + s/|ω|), the same to first order and with no right-half-plane pole. A column with its phase's sign swapped still fails, now because it never lags by 45 degrees above 1 MHz, where the mirror poles of every real run do. The fit's errors name the output. Tests: a zero at 2 MHz under a pole pair at 8 MHz fits as a lead near -4 MHz, and the conjugated column still raises.
