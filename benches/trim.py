import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import deck, trim

TARGET_HZ = 50e3
MID_CODE = 16
TRIM_TEMP = 27

header, netlist, folder, _ = deck.environment()

# PICK AT 27 C FROM ONE MID-CODE CUTOFF
f_mid = deck.cutoff(MID_CODE, TRIM_TEMP, header, netlist, folder)
pick = trim.pick_code(f_mid, TARGET_HZ, mid_code=MID_CODE, parasitic_units=trim.FILTER_PARASITIC_UNITS)
if not pick.in_range:
    print(f"trim: the code needed ({pick.ideal_code:.2f}) lies outside 0 to 31", file=sys.stderr)

# TRIMMED CUTOFF
f_trimmed = deck.cutoff(pick.code, TRIM_TEMP, header, netlist, folder)

print(f"f_mid_khz = {f_mid / 1e3:.4f}")
print(f"code = {pick.code}")
print(f"f_trimmed_khz = {f_trimmed / 1e3:.4f}")
print(f"error_pct = {abs(f_trimmed / TARGET_HZ - 1) * 100:.4f}")
print(f"spare_codes = {pick.spare_codes}")
