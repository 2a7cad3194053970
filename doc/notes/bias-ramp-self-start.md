# Bias core started without its start-up device

With xms removed, the reference still came up about 25 us after a 10 us supply ramp. The ramp pulled vbp about 0.9 V below avdd through the drain junction and overlap of xm2, and that overlap also lifted vbn to about 0.3 V. From there the weak-inversion loop, with a gain near 8, grew to the working point. The same kick hides a start-up that does not work.

We fixed it with MIM capacitors that hold each bias line on its own rail during the ramp, 5 pF from vbp to avdd (xcp) and 3.2 pF from vbn to avss (xcn). vbn now rises by 0.14 V (typical) to 0.16 V (fast_hot) on the ramp, and without xms the core stays dead for the 300 us run at every corner except the ff corners at 85 C. There, leakage restarts it after 150 to 250 us, and this is intrinsic to a weak-inversion beta multiplier.

The capacitors also filter the supply into both bias lines.
