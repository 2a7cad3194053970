import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

INPUT_PEAK = 2e-6

table = spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt")
amplitude = measure.tone_amplitude(table["time"], table["i(vout)"], 10e3, 3)
print(f"gain_db = {20 * math.log10(amplitude / INPUT_PEAK):.4f}")
