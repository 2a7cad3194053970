import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import deck, measure

header, netlist, folder, temp = deck.environment()

# PICK AT 27 C, THEN HOLD THE CODE AT THE RUN'S TEMPERATURE
_, pick = deck.pick_at_trim_temperature(header, netlist, folder)
freq, gain = deck.response(pick.code, temp, header, netlist, folder)
f_held = measure.cutoff_hz(freq, gain)

print(f"code = {pick.code}")
print(f"f_held_khz = {f_held / 1e3:.4f}")
print(f"error_pct = {abs(f_held / deck.TARGET_HZ - 1) * 100:.4f}")
print(f"attenuation_db = {measure.attenuation_db(freq, gain, 150e3):.4f}")
print(f"stopband_held_db = {measure.least_attenuation_db(freq, gain, 150e3, 100e6):.4f}")
