# The stopband came back up through agnd

Swept to 100 MHz at mid-code, the response fell to about -60 dB near 0.5 MHz and rose again to -25.4 dB at 4.8 MHz at fast_hot, which is less than the 26 dB the filter must give at 150 kHz. The whole input current returns into agnd through the first bank. agnd then carried 2.27 kohm at 4.8 MHz, a resonance of the buffer's rising output impedance (crossover 2.45 MHz) with the decoupling that sat behind 1 kohm. Its voltage reaches iout through the pin's capacitance into the ADC's X, which follows agnd, and through the conveyors' Y-to-X lag.

Scratch runs of the ac deck at fast_hot (schematic, not kept) showed what moves the peak:

| agnd variant | least attenuation, 0.3 to 100 MHz | largest agnd impedance |
|---|---|---|
| first cut: 102 pF behind 1 kohm, Miller 3.2 pF | 25.4 dB at 4.8 MHz | 2.27 kohm at 4.8 MHz |
| 102 pF behind 250 ohm | 28.4 dB at 2.6 MHz | 2.36 kohm at 2.6 MHz |
| 204 pF behind 250 ohm | 39.2 dB at 2.1 MHz | 0.94 kohm at 1.7 MHz |
| 256 pF direct, Miller 3.2 pF | 36.6 dB, phase margin 30 deg | 1.59 kohm at 1.4 MHz |
| 256 pF direct, Miller 20 pF | 42.7 dB at 0.3 MHz | 0.61 kohm at 1.2 MHz |

The attenuation tracks the product of frequency and agnd's impedance, so agnd must look like a capacitor of some 200 pF from a few hundred kHz up. A series resistor only moves the resonance. We put 256 pF (five 160 um MIM units) directly on agnd and raised the Miller capacitor to 20 pF, which holds the crossover at 0.3 to 0.6 MHz, well under the output pole that the decoupling makes. The direct capacitance also outweighs the negative capacitance that the photodiode reflects onto agnd, so the margin holds from 2 to 60 pF of source capacitance (74 to 96 degrees over the corners, agnd bench).

The stopband row (least attenuation from 300 kHz to 100 MHz, at least 40 dB) now reads 42.5 dB at fast_hot, set by the filter's own slope at 300 kHz with the untrimmed 61 kHz cutoff, and 44 to 45 dB at the other corners. agnd still reads up to 0.63 to 1.13 kohm near 0.3 to 1.3 MHz (agnd bench, agnd_zmax_ohm), above the plan's 300 ohm. The stopband rows, which that budget stood for, are met, and the budget stays open in signoff/pending.
