# Cutoff moved with the source's capacitance

The signed-off filter summed the source and the three feedback copies on iin, the input conveyor's X port. The ac bench at code 16 with the photodiode model at 2, 10 and 50 pF gave 46.41, 46.63 and 47.93 kHz at typical (+3.3 %) and +3.1 % at fast_hot, and at code 0 at fast_hot 100 pF moved 96.5 kHz to 113.2 kHz. A tester trims with its own probe on iin and the part then runs with its sensor, so this one effect could use the whole 3 % that the trimmed cutoff may miss by.

## Cause

The feedback copies return into iin as currents. The X port's resistance (6.1 to 7.6 kohm) and the source's capacitance form a divider, so part of every feedback current charges the source instead of entering X. The loop then sees less feedback above a few kHz, which raises the cutoff.

A lower R_x for the input conveyor alone would need about 2 kohm for 1 %, several times its current and its offset. Summing the feedback into node 1 instead would take the s³ term off the input conveyor's X current, which the high-pass and band-reject outputs need.

## Fix

The E tap's conveyor served no output. It now buffers the source: its X is the iin pin, its Y senses agnd (later through a 5 kHz filter, doc/notes/agnd-supply-ripple.md) and its unit Z+ feeds a new node, sum, which is the input conveyor's X port. The feedback copies return into sum and R_E is gone, so the filter keeps its eight conveyors. The source's capacitance now meets the buffer's R_x outside the loop, a pole near 0.45 MHz at 50 pF, which lowers the cutoff by a few tenths of a percent.

The buffer's Z+ sources into sum the current that the sensor draws from iin, which turns the signal's sign. With 1 uA drawn from iin at DC, iout now draws 0.996 uA from the ADC input, where the signed-off filter sourced 1.04 uA into it (typical, an op run of each). Using the buffer's Z- instead would have kept the sign at the cost of two more mirrors, about 1.4 times the offset of that term and a second pole.

The new project row source_capacitance (benches/source.sp) holds the cutoff's shift between 2 pF and 50 pF at mid-code to at most 1 % at every corner. `signoff sim signoff/hammer_pole.toml source --corner typical` and `--corner fast_hot` on the changed filter (integrator_1 extracted, before the bank change) gave 0.22 % and 0.22 %, and 0.12 % and 0.05 % for 2 pF against 100 pF.

## Cost

The buffer adds one conveyor's noise at the input and one Z+ offset term. The noise bench gave 1.237 nA rms at typical against 1.189 nA before, a dynamic range of 61.16 dB against 61.51 dB. The power stays within a few uW, since the E tap's conveyor and its bias current were already there.

In the last sign-off run, after the bank change and the ripple filters, the shift to 50 pF read at most 0.32 % and to 100 pF at most 1.19 % (slow_cold).
