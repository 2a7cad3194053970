import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
from simulation import deck, measure, spice

CODES = range(32)

header, netlist, folder, temp = deck.environment()


def model_and_transistors(code, at_temp, model):
    """Cutoff and shape error of the transistors and of the model, on the transistors' points."""
    freq, gain = deck.response(code, at_temp, header, netlist, folder)
    model_gain = model.gain_db(code, freq)
    return ((measure.cutoff_hz(freq, gain), measure.shape_error_db(freq, gain)),
            (measure.cutoff_hz(freq, model_gain), measure.shape_error_db(freq, model_gain)))


try:
    # TESTER'S PICK AT 27 C
    f_mid, pick = deck.pick_at_trim_temperature(header, netlist, folder)
    print(f"f_mid_khz = {f_mid / 1e3:.4f}")
    print(f"code = {pick.code}")

    # EVERY CODE AT 27 C, OR THE HELD CODE AT THE RUN'S TEMPERATURE
    codes = CODES if temp == deck.TRIM_TEMP else [pick.code]
    model = blocks.BlockRuns(header, netlist, folder, temp).filter(codes)
    errors = []
    for code in codes:
        (f_transistors, shape_transistors), (f_model, shape_model) = model_and_transistors(code, temp, model)
        error = (f_model / f_transistors - 1) * 100
        errors.append(error)
        print(f"transistors_code{code}_khz = {f_transistors / 1e3:.4f}")
        print(f"model_code{code}_khz = {f_model / 1e3:.4f}")
        print(f"error_code{code}_pct = {error:.4f}")
        print(f"transistors_shape_code{code}_db = {shape_transistors:.4f}")
        print(f"model_shape_code{code}_db = {shape_model:.4f}")

    grid = measure.shape_grid(model.cutoff_hz(deck.MID_CODE))
    shape_db = measure.shape_error_db(grid, model.gain_db(deck.MID_CODE, grid))
    print(f"model_shape_error_db = {shape_db:.4f}")
    print(f"worst_error_pct = {max(errors, key=abs):.4f}")
except (spice.SpiceError, ValueError) as error:
    sys.exit(f"model_records: {error}")
