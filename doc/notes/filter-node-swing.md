# Capacitor nodes swung past 150 mV

A 2 uA-peak tone at 45 kHz swung the capacitor nodes by 167 mV at typical and 183 mV at slow_cold, against the specification's 150 mV. Near the cutoff the first two integrators carry 1.455 times the input, and that current runs through R + R_x, about 55 kohm at typical and 61 kohm at slow_cold.

The resistor is fixed at 50 kohm, so we scaled the currents inside the loop instead. The input conveyor's copy into node 1 has a gain of 3/4 (moccii_input), and the three feedback copies and the low-pass output copy have 4/3 (moccii_feedback). D(s) and the DC gain do not change, and every capacitor node carries 3/4 of its former swing. The change was reviewed before it was designed (doc/design_review.rst, C1 to C8). The worst node swing is now 137.7 mV at slow_cold, and the offset sigma at typical stays at 0.165 uA.
