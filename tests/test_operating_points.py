import os
import subprocess
import sys
from pathlib import Path

import pytest

from simulation import operating_points as ops, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# e1's loop gain is 1 - (code - 1)(code - 3): singular at codes 1 and 3, so those operating points
# fail. Elsewhere out = -gain b / (1 - gain) with b at 0.5 V: 1/3 V at codes 0 and 4, 1 V at code 2.
LOOP_DECK = """* operating point loop: the gain of e1 is 1, and its loop singular, at codes 1 and 3
.param code = 0
vsupply a 0 1
r1 a b 1k
r2 b 0 1k
e1 out 0 out b {1 - (code - 1) * (code - 3)}
r3 out 0 1k
.control
%s
.endc
.end
"""
CODES = [0, 1, 2, 3, 4]
PROBES = ["b", "out"]


def read_case(log, err="op_codes_two_failed.err"):
    return ops.read((CASES / log).read_text(), (CASES / err).read_text(), CODES, PROBES)


# KNOWN ANSWERS

def test_ngspice_loop_counts_the_failed_codes(tmp_path):
    output, messages = spice.run_unchecked(LOOP_DECK % ops.loop(CODES, PROBES), tmp_path, "loop")
    result = ops.read(output, messages, CODES, PROBES)
    assert result.failed == [1, 3]
    assert sorted(result.converged) == [0, 2, 4]
    assert result.converged[2]["out"] == pytest.approx(1.0, abs=1e-9)
    assert result.converged[0]["out"] == pytest.approx(1 / 3, abs=1e-9)
    offset, code = result.worst_offset(["out"], "b")
    assert offset == pytest.approx(0.5, abs=1e-9)
    assert code == 2


def test_failed_last_code_still_reads(tmp_path):
    codes = CODES[:4]
    output, messages = spice.run_unchecked(LOOP_DECK % ops.loop(codes, PROBES), tmp_path, "loop")
    assert ops.read(output, messages, codes, PROBES).failed == [1, 3]


@pytest.mark.parametrize("err", ["op_codes_two_failed.err", "op_codes_too_many_iterations.err"])
def test_stored_log_gives_two_failures(err):
    result = read_case("op_codes_two_failed.log", err)
    assert result.failed == [1, 3]
    assert result.worst_offset(["out"], "b") == (pytest.approx(0.5, abs=1e-9), 2)


@pytest.mark.parametrize("codes", [[5, 7], [7, 5]])
def test_worst_offset_in_either_order(codes):
    # probe 0.3 V below its reference at code 5, 0.1 V above at code 7
    volts = {5: {"ref": 1.0, "x": 0.7}, 7: {"ref": 1.0, "x": 1.1}}
    result = ops.Result(converged={code: volts[code] for code in codes})
    offset, code = result.worst_offset(["x"], "ref")
    assert offset == pytest.approx(0.3)
    assert code == 5


def test_worst_offset_over_probes_in_either_order():
    for probes in (["x", "y"], ["y", "x"]):
        result = ops.Result(converged={0: {"ref": 2.0, "x": 2.02, "y": 1.95}})
        assert result.worst_offset(probes, "ref") == (pytest.approx(0.05), 0)


def test_no_converged_code_gives_no_offset():
    assert ops.Result(failed=[0, 1]).worst_offset(["x"], "ref") is None


# GARBLED OR MISSING RUNS

@pytest.mark.parametrize("log, message", [
    ("op_codes_nan.log", "not finite"),
    ("op_codes_text_field.log", "not a number"),
    ("op_codes_truncated.log", "reached codes"),
    ("op_codes_unfinished.log", "did not finish"),
    ("op_codes_out_of_order.log", "out of order"),
    ("op_codes_missing_value.log", "no value of out"),
    ("op_codes_empty.log", "reached codes"),
])
def test_garbled_output_raises(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        read_case(log)


@pytest.mark.parametrize("err, message", [
    ("op_codes_one_report.err", "1 failed operating points reported, 2 codes"),
    ("op_codes_other_error.err", "unknown subckt"),
])
def test_messages_must_match_the_failures(err, message):
    with pytest.raises(spice.SpiceError, match=message):
        read_case("op_codes_two_failed.log", err)


def test_value_of_an_unknown_node_raises():
    output = (CASES / "op_codes_two_failed.log").read_text().replace("v(b) = ", "v(c) = ", 1)
    with pytest.raises(spice.SpiceError, match="not a probe"):
        ops.read(output, (CASES / "op_codes_two_failed.err").read_text(), CODES, PROBES)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.run_unchecked(LOOP_DECK % ops.loop(CODES, PROBES), tmp_path)


def test_bench_outside_the_sign_off_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "op_codes.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


# THE FILTER'S DECK

def test_filter_deck_runs_every_code_with_the_frontend():
    text = ops.filter_deck(Path("/h.spice"), Path("/n.spice"), ".include /c.spice", 85)
    assert "foreach code " + " ".join(str(code) for code in range(32)) + "\n" in text
    assert "code_pins code={code}" in text
    assert ".param code = 0" in text and ".temp 85" in text
    assert "\nxsensor iin 0 photodiode\n" in text
    assert "\nxadc adc analog_ground avdd_adc 0 adc_input\n" in text
    assert "print v(analog_ground) v(xdut.xint1.x)" in text
