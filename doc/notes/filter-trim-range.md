# Trim range at fast_hot

With the first bank unit (18 um, 0.62 pF at typical) the fast_hot corner needed code 30, one code from the top, against the two spare codes that trim_range asks for. slow_cold needed code 6, so the range was used off-centre.

The codes needed at the two corners span about 24 of the 32 codes, so the fix was to move them together. We enlarged the unit to 18.3 um (0.64 pF), which lowers every mid-code cutoff by about 3 %. The picked codes became 5 at slow_cold and 28 at fast_hot, with 5 and 3 codes to spare.
