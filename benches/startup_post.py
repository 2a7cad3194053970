import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

TOLERANCE = 0.02

folder = Path(os.environ["SIGNOFF_DIR"])
expected = spice.figures((folder / "run.log").read_text())["expected_ua"] * 1e-6
table = spice.read_table(folder / "startup.txt")
time, current = table["time"], table["i(vsense)"]

# A reference that never enters the band reads the whole simulated time, which fails the row.
settled = measure.settle_time(time, current, expected, TOLERANCE)
settle_us = (time[-1] if settled is None else settled) * 1e6

print(f"settle_us = {settle_us:.3f}")
print(f"iref_ua = {current[-1] * 1e6:.4f}")
