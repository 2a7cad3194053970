# A code write moves the nodes by their DC offset

The plan expected a code write to move each capacitor node by at most the signal times the switched branch's share. The codewrite bench showed more. The capacitor nodes sit about 0.23 V below agnd (the conveyor's Y-to-X offset, node 1 at 1.584 V with agnd at 1.815 V at typical). An off branch holds its plates at the node, an on branch at agnd, so switching a branch moves that DC charge onto the node. Writing code 16 to 12 at 400 us with a 10 kHz, 2 uA tone running, node 1 jumps by about 60 mV and the output error peaks at 2.26 to 2.48 uA in the first 10 us, slightly above full scale.

The filter settles back within 1 % of full scale of its steady response at the new code in 24.2 us at fast_hot, 31.2 us at typical and 39.3 us at slow_cold (codewrite bench, schematic), inside the 50 us that the code_write_settling row allows. A tester or the ADC should discard about 50 us of output after a write. We left the switches as they are: returning an off branch to a copy of the node's DC level would need another buffer for a transient that the row already bounds.
