import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import deck, measure, trim

TARGET_HZ = 50e3
MID_CODE = 16
TRIM_TEMP = 27

header, netlist, folder, temp = deck.environment()

# PICK AT 27 C
f_mid = deck.cutoff(MID_CODE, TRIM_TEMP, header, netlist, folder)
code = trim.pick_code(f_mid, TARGET_HZ, mid_code=MID_CODE, parasitic_units=trim.FILTER_PARASITIC_UNITS).code

# HOLD THE CODE AT THE RUN'S TEMPERATURE
freq, gain = deck.response(code, temp, header, netlist, folder)
f_held = measure.cutoff_hz(freq, gain)

print(f"code = {code}")
print(f"f_held_khz = {f_held / 1e3:.4f}")
print(f"error_pct = {abs(f_held / TARGET_HZ - 1) * 100:.4f}")
print(f"attenuation_db = {measure.attenuation_db(freq, gain, 150e3):.4f}")
