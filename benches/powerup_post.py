import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

INPUT_PEAK = 2e-6
TONE_START = 200e-6
SETTLED = 20e-6  # the output's own offset is read over the last 20 us before the tone

table = spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt")
time, output = table["time"], table["i(vout)"]
amplitude = measure.tone_amplitude(time, output, 10e3, 3)
print(f"gain_db = {20 * math.log10(amplitude / INPUT_PEAK):.4f}")

# START-UP EXCURSION, BEFORE THE TONE
window = (time >= TONE_START - SETTLED) & (time < TONE_START)
if np.count_nonzero(window) < 10:
    sys.exit("powerup: too few points before the tone to read the settled output")
excursion = output - float(np.mean(output[window]))
before = time < TONE_START
peak = int(np.argmax(np.abs(excursion[before])))
print(f"startup_peak_ua = {abs(excursion[before][peak]) * 1e6:.3f}")
print(f"startup_peak_us = {time[before][peak] * 1e6:.2f}")
for band, name in ((0.5e-6, "0p5"), (0.05e-6, "0p05")):
    try:
        quiet = measure.quiet_after(time, excursion, band, TONE_START)
    except ValueError as error:
        sys.exit(f"powerup: {error}")
    print(f"startup_quiet_{name}_us = {quiet * 1e6:.2f}")
