# moccii: Z+ offset from the pMOS cascode bias

## Symptom

The first cut biased the pMOS output cascodes from a long pMOS diode. The window sweep then showed an alpha error (I_zp1/I_X against 1, for |I_X| above 0.5 uA) of 7.5 % at fs and 4.3 % at sf, flat against agnd. The small-signal alpha was fine.

## Cause

The level-shifted input device sits at Vsg_p - Vgs_n of drain voltage, which at fs was 0.29 V, while the diode bias put the output mirror devices at 0.50 V. Channel-length modulation then gave the Z+ copy about 40 nA of systematic offset, which is 8 % of 0.5 uA.

## Fix

casc_p now comes from a half-size replica of the input (mirror device and level-shift follower at the same current density) with a diode-connected cascode below it. The output mirror devices sit at the input drain voltage at every corner. The alpha error fell to 0.83 % at fs and at most 0.41 % elsewhere. The replica follower costs 1.25 uA of supply.
