import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from simulation import deck

header, netlist, folder, _ = deck.environment()

# PICK AT 27 C FROM ONE MID-CODE CUTOFF
f_mid, pick = deck.pick_at_trim_temperature(header, netlist, folder)
if not pick.in_range:
    print(f"trim: the code needed ({pick.ideal_code:.2f}) lies outside 0 to 31", file=sys.stderr)

# TRIMMED CUTOFF
f_trimmed = deck.cutoff(pick.code, deck.TRIM_TEMP, header, netlist, folder)

print(f"f_mid_khz = {f_mid / 1e3:.4f}")
print(f"code = {pick.code}")
print(f"f_trimmed_khz = {f_trimmed / 1e3:.4f}")
print(f"error_pct = {abs(f_trimmed / deck.TARGET_HZ - 1) * 100:.4f}")
print(f"spare_codes = {pick.spare_codes}")
