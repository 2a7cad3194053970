import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import measure, spice

table = spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "ac.txt")
freq, gain = table["frequency"], table["gain_db"]

print(f"dc_gain_db = {measure.dc_gain_db(freq, gain):.4f}")
print(f"shape_error_db = {measure.shape_error_db(freq, gain):.4f}")
print(f"cutoff_khz = {measure.cutoff_hz(freq, gain) / 1e3:.4f}")
print(f"stopband_db = {measure.least_attenuation_db(freq, gain, 300e3, 100e6):.4f}")
