import re
from pathlib import Path

import pytest

from simulation import spice

ROOT = Path(__file__).resolve().parent.parent


def values(log, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)]


def test_follower_loop_gain_from_closed_loop_matches_known_margin(tmp_path):
    log = spice.run((ROOT / "benches" / "agnd_method_check.sp").read_text(), tmp_path)
    known = values(log, "known_pm_deg")
    measured = values(log, "measured_pm_deg")
    assert len(known) == len(measured) == 2
    assert known[0] == pytest.approx(51.9, abs=0.1)
    assert known[1] == pytest.approx(30.66, abs=0.1)
    for expected, got in zip(known, measured):
        assert got == pytest.approx(expected, abs=0.2)
    assert values(log, "measured_crossover_hz")[0] == pytest.approx(values(log, "known_crossover_hz")[0], rel=0.01)
