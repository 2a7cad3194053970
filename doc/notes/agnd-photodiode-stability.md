# agnd loop against the photodiode's negative conductance

The first buffer had 40 pF of plain decoupling and crossed over near 3.5 MHz. With a lossless -30 pF it kept 84 degrees. When the stand-in also carried the -0.3 mS that the photodiode effect becomes near 3.5 MHz (-30 pF in series with -970 ohm), the margin fell to 33 degrees. The negative conductance sat right at the crossover, and above 5 MHz it was larger than the output stage's own gm.

We fixed it in two ways:
- Part of the decoupling (39 pF) now sits behind 1 kohm. Near and above the crossover that branch adds about 1 mS of positive conductance, while 28.8 pF stays directly on agnd against the -30 pF.
- The output devices were widened (xmno m = 10, xmpo m = 15), which raises the output-stage gm at almost the same current.

The margin with the photodiode stand-in is now 70 degrees at typical.
