import math

import pytest

from model import trim

TARGET = 50e3
BASE = trim.FILTER_FIXED_UNITS + 0.7


def ideal(f_mid):
    return (BASE + 16) * f_mid / TARGET - BASE


def test_predict_at_mid_code_and_beyond():
    assert trim.predict_hz(TARGET, 16) == pytest.approx(TARGET)
    assert trim.predict_hz(TARGET, 0) == pytest.approx(TARGET * (BASE + 16) / BASE)
    assert trim.predict_hz(TARGET, 31) < TARGET


def test_fast_part_takes_higher_code():
    pick = trim.pick_code(1.1 * TARGET)
    assert pick.ideal_code == pytest.approx(ideal(1.1 * TARGET))
    assert pick.ideal_code == pytest.approx(20.17)
    assert pick.code == 20
    assert pick.predicted_hz == pytest.approx(1.1 * TARGET * (BASE + 16) / (BASE + 20))
    assert pick.in_range
    assert pick.spare_codes == 11


def test_slow_part_takes_lower_code():
    pick = trim.pick_code(0.9 * TARGET)
    assert pick.ideal_code == pytest.approx(ideal(0.9 * TARGET))
    assert pick.ideal_code == pytest.approx(11.83)
    assert pick.code == 12
    assert pick.in_range
    assert pick.spare_codes == 12


def test_nearest_in_relative_error():
    # Ideal code 20.5 lands nearer code 21 in cutoff, because f goes as 1/(base + code).
    f_mid = TARGET * (BASE + 20.5) / (BASE + 16)
    pick = trim.pick_code(f_mid)
    errors = [abs(trim.predict_hz(f_mid, code) / TARGET - 1) for code in (20, 21)]
    assert errors[1] < errors[0]
    assert pick.code == 21


def test_out_of_range_both_ends():
    low = trim.pick_code(0.6 * TARGET)
    assert low.ideal_code < -0.5
    assert (low.code, low.in_range) == (0, False)
    assert low.spare_codes == -math.ceil(-low.ideal_code)

    high = trim.pick_code(1.6 * TARGET)
    assert high.ideal_code > 31.5
    assert (high.code, high.in_range) == (31, False)
    assert high.spare_codes == -math.ceil(high.ideal_code - 31)
    assert high.spare_codes < 0


def test_spare_codes_near_ends():
    near_bottom = trim.pick_code(TARGET * (BASE + 2) / (BASE + 16))
    near_top = trim.pick_code(TARGET * (BASE + 29) / (BASE + 16))
    assert (near_bottom.code, near_bottom.spare_codes) == (2, 2)
    assert (near_top.code, near_top.spare_codes) == (29, 2)


@pytest.mark.parametrize("f_mid", [math.nan, 0.0, -50e3, math.inf])
def test_bad_f_mid_raises(f_mid):
    with pytest.raises(ValueError):
        trim.pick_code(f_mid)
    with pytest.raises(ValueError):
        trim.predict_hz(f_mid, 16)
