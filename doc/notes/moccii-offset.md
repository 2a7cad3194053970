# Output offset above its aim

The offset row read 0.165 uA on its 30-sample draw, but other draws read 0.225 to 0.249 uA, so the true sigma was near 0.22 uA against the 0.2 uA we hold ourselves to. The bench moccii_offset centres each conveyor variant so that no current flows in X, and prints every output's current under mismatch. At DC, with caps open, the loop leaves seven Z+ terms and two X offsets at iout:

    iout = -(4/3) e_in + (4/3)(e_1 + e_2) - (f_1 + f_2 + f_3) + (4/3)(V_os,lp - V_os,3)/R + f_lp

with e the unit Z+ errors, f the 4/3 feedback and output copies, and e_in the input conveyor's 3/4 copy. A 300-sample run of moccii_offset (schematic, typical) gave each Z+ term 84 to 91 nA and the two X offsets 54 nA together, 208 nA in all. Doubling the length of the p mirrors alone or of the n mirrors alone took each term to about 72 nA, so both sides mattered about equally.

The mirrors are now 45/9 (p) and 20/12 (n), 405 and 240 um2. The n side took the longer channel because its gate node sets no loop pole. Lengthening the p mirrors to 12 as well moved the alpha pole from 10 to 5.2 MHz at fast_hot with 1.4 dB of peaking and pushed the fast_hot code to the edge of the range. With p at 9 the alpha pole sits at 6.2 MHz with no peaking, and fast_hot still picks code 28 of 31 on the schematic.

| Figure (300 samples, typical) | before | after |
|---|---|---|
| unit Z+ output, moccii_feedback | 74 nA | 44 nA |
| 4/3 feedback output | 91 nA | 54 nA |
| input conveyor's 3/4 output | 63 nA | 36 nA |
| filter offset (offset bench) | about 0.22 uA | 0.130 uA |

The "after" column comes from `make offset-300` (conveyor outputs on the schematic conveyor, the filter with integrator_1 extracted), whose log is build/offset-300.log. The "before" filter figure is from other 30- and 120-sample draws of the first cut. CI's 30-sample draw read 0.146 uA then.

## After the dynamic-range change

The conveyor later ran its class-AB pair at 4.25 uA with 14/17 n mirrors (doc/notes/noise-dynamic-range.md). The n mirrors went from 20/12 to 14/17, about the same area at a lower gm/I, so a threshold mismatch moves their current less (the terms were not separated again), and a new `make offset-300` on that design read:

| Figure (300 samples, typical) | before the change | after it |
|---|---|---|
| unit Z+ output, moccii_feedback | 44 nA | 36.3 nA |
| 4/3 feedback output | 54 nA | 45.1 nA |
| input conveyor's 3/4 output | 36 nA | 29.2 nA |
| filter offset (offset bench) | 0.130 uA | 0.105 uA |

CI's 30-sample draw on the same design reads 0.103 uA.
