import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from simulation import measure

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "psrr_post.py"

# 37 points a decade, so that neither 50 kHz nor the spot frequencies are grid points
FREQ = np.logspace(1, 7, 6 * 37 + 1)
FLAT = 1e-7
FLAT_DB = 20 * math.log10(2e-6 / 10e-3 / FLAT)


def zero_at(corner_hz, freq=FREQ, low=1e-9):
    # rises at 20 dB a decade above the corner
    return low * (1 + 1j * freq / corner_hz)


def resonance(freq, centre_hz, peak, q=5):
    s = 1j * freq / centre_hz
    return peak * (s / q) / (s**2 + s / q + 1)


# KNOWN ANSWERS

def test_flat_transfer():
    assert FLAT_DB == pytest.approx(66.02, abs=0.005)
    rejection, at_hz = measure.least_supply_rejection(FREQ, np.full(FREQ.size, FLAT))
    assert rejection == pytest.approx(FLAT_DB, abs=1e-9)
    assert measure.supply_rejection_db(FREQ, np.full(FREQ.size, FLAT), 1e3) == pytest.approx(FLAT_DB, abs=1e-9)


def test_twice_the_transfer_is_6_db_less():
    rejection, _ = measure.least_supply_rejection(FREQ, np.full(FREQ.size, 2 * FLAT))
    assert rejection == pytest.approx(FLAT_DB - 20 * math.log10(2), abs=1e-9)


def test_phase_does_not_count():
    transfer = FLAT * np.exp(1j * np.linspace(0, 6, FREQ.size))
    assert measure.least_supply_rejection(FREQ, transfer)[0] == pytest.approx(FLAT_DB, abs=1e-9)
    assert measure.least_supply_rejection(FREQ, -transfer)[0] == pytest.approx(FLAT_DB, abs=1e-9)


def test_rising_transfer_is_worst_at_the_band_edge_and_not_beyond():
    transfer = zero_at(1e3)
    expected = 20 * math.log10(2e-4 / abs(zero_at(1e3, np.array([50e3]))[0]))
    assert expected == pytest.approx(72.04, abs=0.01)
    rejection, at_hz = measure.least_supply_rejection(FREQ, transfer)
    assert at_hz == 50e3
    assert rejection == pytest.approx(expected, abs=0.02)

    # a band to 100 kHz reads 6 dB less at its own edge
    wider, at_hz = measure.least_supply_rejection(FREQ, transfer, 10, 100e3)
    assert at_hz == 100e3
    assert wider == pytest.approx(expected - 20 * math.log10(2), abs=0.02)


def test_falling_transfer_is_worst_at_the_low_edge():
    transfer = 1e-7 / (1 + 1j * FREQ / 1e3)
    rejection, at_hz = measure.least_supply_rejection(FREQ, transfer, 20, 50e3)
    assert at_hz == 20
    assert rejection == pytest.approx(FLAT_DB + 10 * math.log10(1 + 0.02**2), abs=0.01)


def test_spot_values_of_a_rising_transfer():
    transfer = zero_at(1e3)
    for at_hz in (1e3, 10e3, 1e6):
        expected = 20 * math.log10(2e-4 / abs(zero_at(1e3, np.array([at_hz]))[0]))
        assert measure.supply_rejection_db(FREQ, transfer, at_hz) == pytest.approx(expected, abs=0.02)


def test_worse_of_two_peaks_in_either_order():
    # 3 uA/V at 2 kHz and 1 uA/V at 20 kHz, then the heights swapped
    first = FLAT * 0.01 + resonance(FREQ, 2e3, 3e-6) + resonance(FREQ, 20e3, 1e-6)
    second = FLAT * 0.01 + resonance(FREQ, 2e3, 1e-6) + resonance(FREQ, 20e3, 3e-6)
    expected = 20 * math.log10(2e-4 / 3e-6)
    low, low_at = measure.least_supply_rejection(FREQ, first)
    high, high_at = measure.least_supply_rejection(FREQ, second)
    assert low == pytest.approx(expected, abs=0.1) and high == pytest.approx(expected, abs=0.1)
    assert low_at == pytest.approx(2e3, rel=0.05) and high_at == pytest.approx(20e3, rel=0.05)

    # reversed arrays are not a valid sweep
    with pytest.raises(ValueError, match="increasing"):
        measure.least_supply_rejection(FREQ[::-1], first[::-1])


def test_peak_beyond_the_band_is_left_out():
    transfer = FLAT * 0.01 + resonance(FREQ, 2e6, 1e-5)
    rejection, at_hz = measure.least_supply_rejection(FREQ, transfer)
    assert at_hz == 50e3
    assert rejection > 60


# BAD INPUT

def test_band_with_no_points_fails():
    with pytest.raises(ValueError, match="only 0 points"):
        measure.least_supply_rejection([1, 1e6], [FLAT, FLAT])
    with pytest.raises(ValueError, match="outside"):
        measure.least_supply_rejection(FREQ[FREQ > 100], np.full(np.sum(FREQ > 100), FLAT))
    with pytest.raises(ValueError, match="upwards"):
        measure.least_supply_rejection(FREQ, np.full(FREQ.size, FLAT), 50e3, 10)


@pytest.mark.parametrize("case", ["empty", "short", "nan", "infinite", "zero", "not positive", "text"])
def test_bad_transfers_fail(case):
    freq = FREQ.copy()
    transfer = np.full(FREQ.size, FLAT, dtype=complex)
    if case == "empty":
        freq, transfer = [], []
    elif case == "short":
        transfer = transfer[:-1]
    elif case == "nan":
        transfer[40] = np.nan
    elif case == "infinite":
        transfer[40] = np.inf
    elif case == "zero":
        transfer[:] = 0
    elif case == "not positive":
        freq[0] = 0
    elif case == "text":
        transfer = ["1e-7A"] * FREQ.size
    with pytest.raises(ValueError):
        measure.least_supply_rejection(freq, transfer)
    with pytest.raises(ValueError):
        measure.supply_rejection_db(freq, transfer, 1e3)


def test_spot_outside_the_data_fails():
    with pytest.raises(ValueError, match="outside"):
        measure.supply_rejection_db(FREQ[FREQ <= 1e6], np.full(np.sum(FREQ <= 1e6), FLAT), 10e6)


# POST SCRIPT ON WRITTEN TABLES

def write_table(path, freq, transfer, name="supply_transfer"):
    rows = "".join(f" {f:.10e}  {t.real:.10e}  {t.imag:.10e}\n" for f, t in zip(freq, transfer))
    path.write_text(f" frequency         {name}  {name}\n" + rows)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_prints_the_rejection(tmp_path):
    write_table(tmp_path / "psrr.txt", FREQ, zero_at(1e3).astype(complex))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["psrr_db"] == pytest.approx(72.04, abs=0.02)
    assert printed["psrr_worst_khz"] == 50
    assert printed["psrr_1k_db"] == pytest.approx(20 * math.log10(2e-4 / (1e-9 * math.sqrt(2))), abs=0.02)
    assert printed["psrr_1meg_db"] == pytest.approx(20 * math.log10(2e-4 / (1e-9 * math.hypot(1, 1e3))), abs=0.02)
    assert set(printed) == {"psrr_db", "psrr_worst_khz", "psrr_1k_db", "psrr_10k_db", "psrr_100k_db",
                            "psrr_1meg_db", "psrr_10meg_db"}


@pytest.mark.parametrize("case, message", [
    ("no table", "cannot read"),
    ("wrong column", "no column"),
    ("nan", "not finite"),
    ("text field", "not a number"),
    ("short sweep", "outside"),
    ("no ac on the supply", "zero"),
])
def test_post_fails_without_a_rejection(tmp_path, case, message):
    transfer = np.full(FREQ.size, FLAT, dtype=complex)
    path = tmp_path / "psrr.txt"
    write_table(path, FREQ, transfer)
    if case == "no table":
        path.unlink()
    elif case == "wrong column":
        write_table(path, FREQ, transfer, name="i(vout)")
    elif case == "nan":
        path.write_text(path.read_text().replace("1.0000000000e-07", "nan", 1))
    elif case == "text field":
        path.write_text(path.read_text().replace("1.0000000000e-07", "1e-7A", 1))
    elif case == "short sweep":
        write_table(path, FREQ[FREQ <= 1e6], transfer[FREQ <= 1e6])
    elif case == "no ac on the supply":
        write_table(path, FREQ, transfer * 0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "psrr_db" not in result.stdout
