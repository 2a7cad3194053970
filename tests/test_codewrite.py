import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from simulation import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
POST = ROOT / "benches" / "codewrite_post.py"

WRITE = 400e-6
END = 500e-6
BAND = 20e-9
HOLD = 20e-6
TAU = 6e-6
STEP = 1e-6
SETTLE = TAU * math.log(STEP / BAND)


def tone(time, peak=1.5e-6, phase=0.0):
    return peak * np.sin(2 * np.pi * 10e3 * time + phase)


def uneven_time(points=10001, seed=3):
    # Uneven steps stand in for the simulator's own time points.
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points - 1)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * (END / time[-1])


def written(time, step=STEP, tau=TAU, offset=0.0):
    # differs from the reference before the write, decays onto it (plus offset) after
    after = time >= WRITE
    decay = np.where(after, step * np.exp(-np.where(after, time - WRITE, 0) / tau) + offset, 0)
    return np.where(after, tone(time), tone(time, phase=0.05)) + decay


REFERENCE_TIME = np.linspace(0, END, 10001)
REFERENCE = tone(REFERENCE_TIME)


def settle(time, signal, event=WRITE, band=BAND, hold=HOLD):
    return measure.settle_time_to_reference(time, signal, REFERENCE_TIME, REFERENCE, event, band, hold)


# KNOWN ANSWERS

def test_decay_onto_reference_settles_at_tau_log_ratio():
    assert SETTLE == pytest.approx(23.472e-6, abs=1e-9)
    time = uneven_time()
    assert settle(time, written(time)) == pytest.approx(SETTLE, rel=2e-3)


def test_decay_from_below_gives_the_same_time():
    time = uneven_time()
    assert settle(time, written(time, step=-STEP)) == pytest.approx(SETTLE, rel=2e-3)


def test_twice_the_time_constant_gives_twice_the_time():
    time = uneven_time()
    assert settle(time, written(time, tau=2 * TAU)) == pytest.approx(2 * SETTLE, rel=2e-3)


def test_time_counts_from_the_event():
    # the same decay, read from an event 50 us earlier, lasts 50 us longer
    time = uneven_time()
    assert settle(time, written(time), event=WRITE - 50e-6) == pytest.approx(SETTLE + 50e-6, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_last_exit_from_the_band_counts_not_the_first_entry(sign):
    # in the band at 412 and 414 us, out at 416 us, back for good at 418 us
    time = np.array([0, 400, 402, 412, 414, 416, 418, 420, 450, 500]) * 1e-6
    error = sign * np.array([0, 0, 5, 0.05, 0.05, 0.3, 0.05, 0, 0, 0]) * 1e-6
    reference_time = np.linspace(0, END, 101)
    signal = np.interp(time, reference_time, tone(reference_time)) + error
    result = measure.settle_time_to_reference(time, signal, reference_time, tone(reference_time),
                                              WRITE, 0.1e-6, HOLD)
    assert result == pytest.approx(17.6e-6, rel=1e-9)


def test_already_settled_reads_zero():
    time = uneven_time()
    assert settle(time, tone(time) + 5e-9) == 0.0


# NEVER SETTLED

def test_offset_left_at_the_end_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="end of the record"):
        settle(time, written(time, offset=1.5 * BAND))


def test_settling_in_the_last_moments_raises():
    # a decay of 15 us enters the band 59 us after the write, 41 us before the end
    time = uneven_time()
    signal = written(time, tau=15e-6)
    with pytest.raises(ValueError, match="only"):
        settle(time, signal, hold=50e-6)
    assert settle(time, signal) == pytest.approx(15e-6 * math.log(STEP / BAND), rel=2e-3)


# BAD INPUT

@pytest.mark.parametrize("case", ["empty", "short signal", "nan", "time backwards", "text"])
def test_bad_records_raise(case):
    time = uneven_time()
    signal = written(time)
    if case == "empty":
        time, signal = [], []
    elif case == "short signal":
        signal = signal[:-1]
    elif case == "nan":
        signal = np.where(time > 450e-6, np.nan, signal)
    elif case == "time backwards":
        time = time[::-1]
    elif case == "text":
        signal = ["1u"] * time.size
    with pytest.raises(ValueError):
        settle(time, signal)


def test_bad_settings_raise():
    time = uneven_time()
    signal = written(time)
    for event in (600e-6, -1e-6, float("nan")):
        with pytest.raises(ValueError, match="outside"):
            settle(time, signal, event=event)
    for band in (0.0, -BAND, float("nan")):
        with pytest.raises(ValueError, match="band"):
            settle(time, signal, band=band)
    with pytest.raises(ValueError, match="hold"):
        settle(time, signal, hold=-1e-6)


def test_short_reference_raises():
    time = uneven_time()
    inside = REFERENCE_TIME <= 480e-6
    with pytest.raises(ValueError, match="cover"):
        measure.settle_time_to_reference(time, written(time), REFERENCE_TIME[inside], REFERENCE[inside],
                                          WRITE, BAND, HOLD)


# POST SCRIPT ON WRITTEN RECORDS

VDD = 3.3
PINS = [f"v(trim{bit})" for bit in range(4, -1, -1)]


def pin_levels(code):
    return [VDD * ((code >> bit) & 1) for bit in range(4, -1, -1)]


def write_record(path, time, current, before=16, after=12):
    rows = "".join(
        f" {t:.10e}  {i:.10e}" + "".join(f"  {level:.4f}" for level in pin_levels(after if t >= WRITE else before)) + "\n"
        for t, i in zip(time, current))
    path.write_text(" time              i(vout)  " + "  ".join(PINS) + "\n" + rows)


def write_records(folder, signal=None, before=16, after=12, reference_code=12):
    time = uneven_time()
    write_record(folder / "codewrite.txt", time, written(time) if signal is None else signal(time), before, after)
    write_record(folder / "codewrite_reference.txt", REFERENCE_TIME, REFERENCE, reference_code, reference_code)


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_settling_time(tmp_path):
    write_records(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["code_before"] == "16" and figures["code_after"] == "12"
    assert float(figures["settle_us"]) == pytest.approx(SETTLE * 1e6, rel=2e-3)


@pytest.mark.parametrize("before, after", [(0, 31), (15, 16), (31, 0)])
def test_post_reads_every_write_from_the_pins(tmp_path, before, after):
    write_records(tmp_path, before=before, after=after, reference_code=after)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"code_before = {before}\n" in result.stdout
    assert f"code_after = {after}\n" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("no write record", "cannot read"),
    ("no reference record", "cannot read"),
    ("text field", "not a number"),
    ("nan", "not finite"),
    ("wrong column", "no column"),
    ("reference at the old code", "not at the new code"),
    ("reference at a third code", "not at the new code"),
    ("no change of code", "on both sides"),
    ("pin between levels", "between the logic levels"),
    ("no pin column", "no column"),
    ("no supply", "SIGNOFF_VDD"),
    ("never settles", "end of the record"),
    ("ends at the write", "outside"),
])
def test_post_fails_without_a_settling_time(tmp_path, case, message):
    write_records(tmp_path)
    if case == "no write record":
        (tmp_path / "codewrite.txt").unlink()
    elif case == "no reference record":
        (tmp_path / "codewrite_reference.txt").unlink()
    elif case == "text field":
        (tmp_path / "codewrite.txt").write_text((CASES / "table_text_field.txt").read_text())
    elif case == "nan":
        (tmp_path / "codewrite_reference.txt").write_text((CASES / "table_nan.txt").read_text())
    elif case == "wrong column":
        text = (tmp_path / "codewrite.txt").read_text()
        (tmp_path / "codewrite.txt").write_text(text.replace("i(vout)", "i(vadc)", 1))
    elif case == "reference at the old code":
        write_records(tmp_path, reference_code=16)
    elif case == "reference at a third code":
        write_records(tmp_path, reference_code=13)
    elif case == "no change of code":
        write_records(tmp_path, before=12, after=12)
    elif case == "pin between levels":
        text = (tmp_path / "codewrite_reference.txt").read_text().splitlines()
        fields = text[5].split()
        fields[-1] = "1.6500"
        text[5] = "  ".join(fields)
        (tmp_path / "codewrite_reference.txt").write_text("\n".join(text) + "\n")
    elif case == "no pin column":
        text = (tmp_path / "codewrite.txt").read_text()
        (tmp_path / "codewrite.txt").write_text(text.replace("v(trim0)", "v(trimx)", 1))
    elif case == "never settles":
        write_records(tmp_path, signal=lambda time: written(time, offset=1.5 * BAND))
    elif case == "ends at the write":
        time = uneven_time()
        inside = time <= WRITE
        write_record(tmp_path / "codewrite.txt", time[inside], written(time[inside]))
    result = run_post(tmp_path, vdd=None if case == "no supply" else VDD)
    assert result.returncode != 0
    assert message in result.stderr
    assert "settle_us" not in result.stdout
