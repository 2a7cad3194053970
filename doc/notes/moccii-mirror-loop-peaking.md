# moccii: peaking of the level-shifted pMOS mirror

The pMOS input mirror of the conveyor holds drain_p about 0.45 V below avdd through an nMOS follower that drives the mirror gate. That makes a local loop with a high-impedance node (drain_p) and a slow one (mirror_p, which carries the gates of every pMOS mirror device, a few pF).

## Symptom

With a plain MIM capacitor from drain_p to avdd, I_zp1/I_X at typical peaked by 2.8 dB at a 17 um unit (-3 dB at 9.0 MHz) and by 1.1 dB at 25 um (6.2 MHz). Only a 35 um unit removed the peaking, and it pulled the alpha pole down to 4.2 MHz.

## Cause

The loop crosses over at gm of the mirror device over the drain_p capacitance, while the follower pole on mirror_p sits near 4 MHz. A single capacitor can only push the crossover below that pole.

## Fix

A 50 kohm res_high_po is placed in series with one 17 um MIM unit. Its zero cancels the follower pole, and the follower gm tracks the resistor through the bias. At typical the alpha pole moved to 13 MHz with 0.06 dB of peaking, and the worst corner run (fast_hot_low) shows 0.44 dB at 10.1 MHz. The characterisation bench prints alpha_peaking_db for this loop.
