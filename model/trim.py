import math
from dataclasses import dataclass


# Parasitic capacitance of the filter's nodes in bank units, as the tester's picker uses it. Fitted
# to the mid-code and trimmed cutoffs of the filter (every leaf extracted, 25 fixed units) at
# typical, slow_cold and fast_hot, which read +0.50, +0.25 and +0.40 in the sign-off run of
# 2026-12-25. The conveyors' fixed poles raise a higher cutoff by more and pull it down, while
# integrator_3's extra fixed units push it up.
FILTER_PARASITIC_UNITS = 0.5
FILTER_FIXED_UNITS = 25     # integrator_1's fixed bank units; the other banks are scaled copies


@dataclass(frozen=True)
class Pick:
    code: int
    predicted_hz: float
    ideal_code: float
    in_range: bool  # False means the trim cannot reach the target
    spare_codes: int  # negative where the target lies beyond the range, by that many codes


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def predict_hz(f_mid_hz, code, mid_code=16, fixed_units=FILTER_FIXED_UNITS, parasitic_units=0.7):
    """Cutoff at code, scaled from the cutoff measured at mid_code."""
    _positive("f_mid_hz", f_mid_hz)
    base = fixed_units + parasitic_units
    return f_mid_hz * (base + mid_code) / (base + code)


def pick_code(f_mid_hz, target_hz=50e3, mid_code=16, fixed_units=FILTER_FIXED_UNITS, parasitic_units=0.7, codes=32):
    """Code whose predicted cutoff lies nearest the target, as a production tester picks it."""
    _positive("f_mid_hz", f_mid_hz)
    _positive("target_hz", target_hz)
    base = fixed_units + parasitic_units
    if base <= 0:
        raise ValueError("fixed and parasitic units must add up to more than zero")

    ideal_code = (base + mid_code) * f_mid_hz / target_hz - base
    predicted = [predict_hz(f_mid_hz, code, mid_code, fixed_units, parasitic_units) for code in range(codes)]
    code = min(range(codes), key=lambda code: abs(predicted[code] / target_hz - 1))

    in_range = -0.5 <= ideal_code <= codes - 0.5
    if in_range:
        spare_codes = min(code, codes - 1 - code)
    else:
        spare_codes = -math.ceil(max(-ideal_code, ideal_code - (codes - 1)))

    return Pick(
        code=code,
        predicted_hz=predicted[code],
        ideal_code=ideal_code,
        in_range=in_range,
        spare_codes=spare_codes,
    )


def model_trimmed_hz(filter, f_mid_hz, target_hz=50e3, mid_code=16, parasitic_units=FILTER_PARASITIC_UNITS):
    """Pick from a measured mid-code cutoff, as the tester does, and the model's cutoff at that code."""
    pick = pick_code(f_mid_hz, target_hz, mid_code=mid_code, parasitic_units=parasitic_units)
    return pick, filter.cutoff_hz(pick.code)


def model_pick(filter, target_hz=50e3, mid_code=16, parasitic_units=FILTER_PARASITIC_UNITS):
    """The model's own untrimmed cutoff, the code picked from it and the model's trimmed cutoff."""
    f_mid = filter.cutoff_hz(mid_code)
    pick, f_trimmed = model_trimmed_hz(filter, f_mid, target_hz, mid_code, parasitic_units)
    return f_mid, pick, f_trimmed
