import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
from simulation import deck, measure, spice

header, netlist, folder, _ = deck.environment()

# PICK AT 27 C FROM ONE MID-CODE CUTOFF
f_mid, pick = deck.pick_at_trim_temperature(header, netlist, folder)
if not pick.in_range:
    print(f"trim: the code needed ({pick.ideal_code:.2f}) lies outside 0 to 31", file=sys.stderr)

# TRIMMED CUTOFF
freq, gain = deck.response(pick.code, deck.TRIM_TEMP, header, netlist, folder)
f_trimmed = measure.cutoff_hz(freq, gain)

print(f"f_mid_khz = {f_mid / 1e3:.4f}")
print(f"code = {pick.code}")
print(f"f_trimmed_khz = {f_trimmed / 1e3:.4f}")
print(f"error_pct = {abs(f_trimmed / deck.TARGET_HZ - 1) * 100:.4f}")
print(f"spare_codes = {pick.spare_codes}")

# MODEL FROM THE BLOCK RUNS, SAME CODE
# The model is read on the transistors' frequency points by the same measurement, so the
# interpolation between points does not count as model error.
try:
    model = blocks.BlockRuns(header, netlist, folder, deck.TRIM_TEMP).filter([pick.code])
    f_model = measure.cutoff_hz(freq, model.gain_db(pick.code, freq))
    grid = measure.shape_grid(model.cutoff_hz(deck.MID_CODE))
    shape_db = measure.shape_error_db(grid, model.gain_db(deck.MID_CODE, grid))
except (spice.SpiceError, ValueError) as error:
    sys.exit(f"trim: model: {error}")

print(f"model_trimmed_khz = {f_model / 1e3:.4f}")
print(f"model_error_pct = {abs(f_model / f_trimmed - 1) * 100:.4f}")
print(f"model_shape_error_db = {shape_db:.4f}")
