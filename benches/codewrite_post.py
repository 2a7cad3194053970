import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

WRITE = 400e-6
TONE_PERIOD = 100e-6
BAND = 0.01 * 2e-6

# The band must hold for the last 20 us, more than half a period of the filter's slowest
# ringing, so that a ring still decaying cannot pass on one of its zero crossings.
HOLD = 20e-6

folder = Path(os.environ["SIGNOFF_DIR"])
records = {}
for name in ("codewrite", "codewrite_reference"):
    path = folder / f"{name}.txt"
    try:
        table = spice.read_table(path, ("time", "i(vout)"))
    except spice.SpiceError as error:
        sys.exit(f"codewrite: {error}")
    records[name] = table["time"], table["i(vout)"]

time, output = records["codewrite"]
reference_time, reference = records["codewrite_reference"]

# OLD CODE AGAINST NEW
# A reference left at the old code would read every write as settled at once, so the two
# records must differ by more than the band over the tone period before the write.
window = (time >= WRITE - TONE_PERIOD) & (time < WRITE)
if np.count_nonzero(window) < 20 or reference_time[0] > WRITE - TONE_PERIOD or reference_time[-1] < WRITE:
    sys.exit("codewrite: the records do not cover the tone period before the write")
before = np.max(np.abs(output[window] - np.interp(time[window], reference_time, reference)))
if before <= BAND:
    sys.exit(f"codewrite: the two records differ by only {before * 1e9:.1f} nA before the write, "
             f"so the reference is not at the new code")

# SETTLING
try:
    settle = measure.settle_time_to_reference(time, output, reference_time, reference, WRITE, BAND, HOLD)
except ValueError as error:
    sys.exit(f"codewrite: {error}")

print(f"settle_us = {settle * 1e6:.3f}")
