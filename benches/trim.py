import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
from simulation import deck, measure, spice

# A flat extracted macro has no leaf cells for the model's block runs, so its bench stops after
# the transistors' figures with --no-model.
parser = argparse.ArgumentParser(description="trimmed cutoff and outputs of the whole filter, then its model")
parser.add_argument("--no-model", action="store_true", help="stop before the model's block runs")
arguments = parser.parse_args()

header, netlist, folder, _ = deck.environment()

# PICK AT 27 C FROM ONE MID-CODE CUTOFF
f_mid, pick = deck.pick_at_trim_temperature(header, netlist, folder)
if not pick.in_range:
    print(f"trim: the code needed ({pick.ideal_code:.2f}) lies outside 0 to 31", file=sys.stderr)

# TRIMMED CUTOFF
curves = deck.outputs_response(pick.code, deck.TRIM_TEMP, header, netlist, folder)
freq, gain = curves["lp"]
f_trimmed = measure.cutoff_hz(freq, gain)

print(f"f_mid_khz = {f_mid / 1e3:.4f}")
print(f"code = {pick.code}")
print(f"f_trimmed_khz = {f_trimmed / 1e3:.4f}")
print(f"error_pct = {abs(f_trimmed / deck.TARGET_HZ - 1) * 100:.4f}")
print(f"spare_codes = {pick.spare_codes}")

# OTHER OUTPUTS AT THE SAME CODE
# Ten times the cutoff is read at ten times the target, where the trimmed cutoff should be.
decade_hz = 10 * deck.TARGET_HZ
try:
    centre, peak_db, q = measure.band_pass(*curves["bp"])
    f_notch, depth_db = measure.notch(*curves["br"], deck.TARGET_HZ / 2, 2 * deck.TARGET_HZ)
    f_high_pass = measure.high_pass_corner_hz(*curves["hp"])
    figures = {
        "bp_centre_khz": centre / 1e3,
        "bp_centre_error_pct": measure.shift_pct(deck.TARGET_HZ, centre),
        "bp_peak_db": peak_db,
        "bp_q": q,
        "bp_q_error_pct": abs(q - 1) * 100,
        "notch_khz": f_notch / 1e3,
        "notch_error_pct": measure.shift_pct(deck.TARGET_HZ, f_notch),
        "notch_depth_db": depth_db,
        "br_dc_db": float(curves["br"][1][0]),
        "br_decade_db": measure.gain_at_db(*curves["br"], decade_hz),
        "hp_corner_khz": f_high_pass / 1e3,
        "hp_corner_error_pct": measure.shift_pct(deck.TARGET_HZ, f_high_pass),
        "hp_decade_db": measure.gain_at_db(*curves["hp"], decade_hz),
    }
except ValueError as error:
    sys.exit(f"trim: outputs: {error}")
for name, value in figures.items():
    print(f"{name} = {value:.4f}")

# MODEL FROM THE BLOCK RUNS, SAME CODE
# The model is read on the transistors' frequency points by the same measurement, so the
# interpolation between points does not count as model error. A mismatch sample's block runs
# would draw a mismatch of their own, apart from the filter's, so the model stands for the
# nominal filter and is built in the nominal runs only.
if arguments.no_model or os.environ.get("SIGNOFF_SEED"):
    sys.exit(0)
try:
    model = blocks.BlockRuns(header, netlist, folder, deck.TRIM_TEMP).filter([pick.code])
    f_model = measure.cutoff_hz(freq, model.gain_db(pick.code, freq))
    grid = measure.shape_grid(model.cutoff_hz(deck.MID_CODE))
    shape_db = measure.shape_error_db(grid, model.gain_db(deck.MID_CODE, grid))
    model_centre, _, _ = measure.band_pass(curves["bp"][0], model.gain_db(pick.code, curves["bp"][0], output="bp"))
    model_notch, model_depth = measure.notch(curves["br"][0], model.gain_db(pick.code, curves["br"][0], output="br"),
                                             deck.TARGET_HZ / 2, 2 * deck.TARGET_HZ)
    model_high_pass = measure.high_pass_corner_hz(curves["hp"][0], model.gain_db(pick.code, curves["hp"][0], output="hp"))
except (spice.SpiceError, ValueError) as error:
    sys.exit(f"trim: model: {error}")

print(f"model_trimmed_khz = {f_model / 1e3:.4f}")
print(f"model_error_pct = {abs(f_model / f_trimmed - 1) * 100:.4f}")
print(f"model_shape_error_db = {shape_db:.4f}")
print(f"model_bp_centre_khz = {model_centre / 1e3:.4f}")
print(f"model_bp_centre_pct = {measure.shift_pct(centre, model_centre):.4f}")
print(f"model_notch_khz = {model_notch / 1e3:.4f}")
print(f"model_notch_pct = {measure.shift_pct(f_notch, model_notch):.4f}")
print(f"model_notch_depth_db = {model_depth:.4f}")
print(f"model_hp_corner_khz = {model_high_pass / 1e3:.4f}")
