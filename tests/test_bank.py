import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from simulation import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
POST = ROOT / "benches" / "bank_post.py"

UNIT = 0.68e-12
FIXED = 28 * UNIT
CODES = np.arange(32)


def linear_bank():
    return FIXED + CODES * UNIT


def bent(bank, code, steps):
    bank = bank.copy()
    bank[code] += steps * UNIT
    return bank


# STEP ERROR AND SPAN

def test_linear_bank_has_no_step_error():
    assert measure.bank_step_error_units(linear_bank()) == pytest.approx(0, abs=1e-9)
    assert measure.bank_span(linear_bank()) == pytest.approx(59 / 28, rel=1e-12)


@pytest.mark.parametrize("steps", [0.3, -0.3])
def test_one_bent_code_reads_its_fraction_of_a_step(steps):
    bank = bent(linear_bank(), 9, steps)
    assert measure.bank_step_error_units(bank) == pytest.approx(0.3, abs=1e-9)
    assert measure.bank_span(bank) == pytest.approx(59 / 28, rel=1e-12)


def test_bent_end_moves_the_line():
    # code 31 a fifth of a unit high: the step grows to 31.2/31 units and code 30 lies 0.2*30/31 units low
    bank = bent(linear_bank(), 31, 0.2)
    step = 31.2 / 31
    assert measure.bank_step_error_units(bank) == pytest.approx((0.2 * 30 / 31) / step, abs=1e-9)
    assert measure.bank_span(bank) == pytest.approx(59.2 / 28, rel=1e-12)


@pytest.mark.parametrize("first, second", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_code_wins_in_either_order(first, second):
    bank = bent(bent(linear_bank(), 5, first), 20, second)
    assert measure.bank_step_error_units(bank) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("bank", [
    [],
    None,
    linear_bank()[:31],
    np.append(linear_bank(), 50e-12),
    np.where(CODES == 4, np.nan, linear_bank()),
    np.where(CODES == 4, np.inf, linear_bank()),
    np.where(CODES == 0, 0.0, linear_bank()),
    np.where(CODES == 12, -1e-12, linear_bank()),
    linear_bank()[::-1],
    linear_bank() + 0j,
    ["20p"] * 32,
], ids=["empty", "none", "short", "long", "nan", "inf", "zero", "negative", "falling", "complex", "text"])
def test_bad_banks_raise(bank):
    with pytest.raises(ValueError):
        measure.bank_step_error_units(bank)
    with pytest.raises(ValueError):
        measure.bank_span(bank)


# POST SCRIPT ON WRITTEN TABLES

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_both_figures(tmp_path):
    (tmp_path / "bank.txt").write_text((CASES / "bank_bent.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["step_error_units = 0.2500", "span = 2.5500"]


@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("bank_short.txt", "codes 0 to 31"),
    ("bank_text_field.txt", "not a number"),
    ("bank_unordered.txt", "codes 0 to 31"),
    ("bank_zero.txt", "positive"),
])
def test_post_fails_on_bad_tables(tmp_path, case, message):
    if case is not None:
        (tmp_path / "bank.txt").write_text((CASES / case).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "step_error_units" not in result.stdout
