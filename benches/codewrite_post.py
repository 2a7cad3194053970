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

PINS = [f"v(trim{bit})" for bit in range(4, -1, -1)]

folder = Path(os.environ["SIGNOFF_DIR"])
try:
    high = float(os.environ["SIGNOFF_VDD"])
except (KeyError, ValueError):
    sys.exit("codewrite: SIGNOFF_VDD is not set to a number")

records = {}
for name in ("codewrite", "codewrite_reference"):
    path = folder / f"{name}.txt"
    try:
        records[name] = spice.read_table(path, ["time", "i(vout)"] + PINS)
    except spice.SpiceError as error:
        sys.exit(f"codewrite: {error}")


def code_at(table, at):
    index = int(np.searchsorted(table["time"], at))
    if index >= len(table["time"]):
        sys.exit(f"codewrite: the record ends before {at * 1e6:g} us")
    try:
        return measure.pin_code([table[pin][index] for pin in PINS], high)
    except ValueError as error:
        sys.exit(f"codewrite: at {at * 1e6:g} us, {error}")


written, reference = records["codewrite"], records["codewrite_reference"]
time, output = written["time"], written["i(vout)"]
reference_time, reference_output = reference["time"], reference["i(vout)"]
if reference_time[0] > WRITE - TONE_PERIOD or reference_time[-1] < WRITE:
    sys.exit("codewrite: the records do not cover the tone period before the write")
if time[0] > WRITE - TONE_PERIOD or time[-1] <= WRITE + HOLD:
    sys.exit("codewrite: the write lies outside the written record, or too close to its end")

# CODES ON THE PINS
# The write must change the code, and the reference must hold the new code from the start,
# or every write would read as settled at once.
end = min(time[-1], reference_time[-1])
old, new = code_at(written, WRITE - TONE_PERIOD), code_at(written, end)
if old == new:
    sys.exit(f"codewrite: the pins hold code {old} on both sides of the write")
for at in reference_time:
    held = code_at(reference, at)
    if held != new:
        sys.exit(f"codewrite: the reference holds code {held}, so it is not at the new code {new}")

# SETTLING
try:
    settle = measure.settle_time_to_reference(time, output, reference_time, reference_output, WRITE, BAND, HOLD)
except ValueError as error:
    sys.exit(f"codewrite: {error}")

print(f"code_before = {old}")
print(f"code_after = {new}")
print(f"settle_us = {settle * 1e6:.3f}")
