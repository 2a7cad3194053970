import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from simulation import operating_points as ops, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# e1's loop gain is 1 - (code - 1)(code - 3): singular at codes 1 and 3, so those operating points
# fail. Elsewhere out = -gain b / (1 - gain) with b at 0.5 V: 1/3 V at codes 0 and 4, 1 V at code 2.
# Each code is set on the loaded circuit by altering e1's gain.
LOOP_DECK = """* operating point loop: the gain of e1 is 1, and its loop singular, at codes 1 and 3
vsupply a 0 1
r1 a b 1k
r2 b 0 1k
e1 out 0 out b 0
r3 out 0 1k
.control
%s
.endc
.end
"""


def gain(code):
    return [f"alter e1 gain = {1 - (code - 1) * (code - 3)}"]


CODES = [0, 1, 2, 3, 4]
PROBES = ["b", "out"]


def read_case(log, err="op_codes_two_failed.err"):
    return ops.read((CASES / log).read_text(), (CASES / err).read_text(), CODES, PROBES)


# KNOWN ANSWERS

def test_ngspice_loop_counts_the_failed_codes(tmp_path):
    output, messages = spice.run_unchecked(LOOP_DECK % ops.loop(CODES, PROBES, gain), tmp_path, "loop")
    result = ops.read(output, messages, CODES, PROBES)
    assert result.failed == [1, 3]
    assert sorted(result.converged) == [0, 2, 4]
    assert result.converged[2]["out"] == pytest.approx(1.0, abs=1e-9)
    assert result.converged[0]["out"] == pytest.approx(1 / 3, abs=1e-9)
    # the codes after a failure hold no gmin left from it
    assert [result.converged[code]["b"] for code in (2, 4)] == [0.5, 0.5]
    offset, code = result.worst_offset(["out"], "b")
    assert offset == pytest.approx(0.5, abs=1e-9)
    assert code == 2


def test_failed_last_code_still_reads(tmp_path):
    codes = CODES[:4]
    output, messages = spice.run_unchecked(LOOP_DECK % ops.loop(codes, PROBES, gain), tmp_path, "loop")
    assert ops.read(output, messages, codes, PROBES).failed == [1, 3]


# op_codes_two_failed.log comes from the loop that reloaded the circuit at each code, and
# op_codes_altered.log from the present loop (LOOP_DECK with gain, ngspice 45).
@pytest.mark.parametrize("log, err", [
    ("op_codes_two_failed.log", "op_codes_two_failed.err"),
    ("op_codes_two_failed.log", "op_codes_too_many_iterations.err"),
    ("op_codes_altered.log", "op_codes_altered.err"),
])
def test_stored_log_gives_two_failures(log, err):
    result = read_case(log, err)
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
        spice.run_unchecked(LOOP_DECK % ops.loop(CODES, PROBES, gain), tmp_path)


def test_bench_outside_the_sign_off_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "op_codes.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


# ONE LOAD, EVERY CODE

# The diode's operating point takes several Newton iterations from scratch, and one or two from its
# own solution.
SCRATCH_DECK = """* operating point twice, and once more after a change and back
vsupply a 0 dc 3
r1 a d 1k
d1 d 0 dmod
.model dmod d is=1e-14
.control
op
rusage totiter
op
rusage totiter
alter vsupply dc = 0.5
op
rusage totiter
alter vsupply dc = 3
op
rusage totiter
print v(d)
.endc
.end
"""
TOTAL_ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)


def test_op_does_not_start_from_the_last_solution(tmp_path):
    output = spice.run(SCRATCH_DECK, tmp_path, "scratch")
    totals = [int(total) for total in TOTAL_ITERATIONS.findall(output)]
    assert len(totals) == 4
    counts = [later - earlier for earlier, later in zip([0] + totals, totals)]
    assert counts[0] > 3
    assert counts[1] == counts[0]
    assert counts[3] == counts[0]


# A B-source loop whose op fails through every fallback at code 1. On this path ngspice keeps gmin
# on every node for the next op of the same load: b then reads 0.5 - 250 gmin.
LEAK_DECK = """* a failed op, then a good one in the same load
vsupply a 0 1
r1 a b 1k
r2 b 0 1k
vbit t 0 dc 1
bcode code 0 v = v(t) / v(a)
bloop 0 out i = (1 - (v(code) - 1) * (v(code) - 3)) * (v(out) - v(b)) / 1k
r3 out 0 1k
.control
%s
.endc
.end
"""


def test_failed_op_leaves_gmin_for_the_next_code(tmp_path):
    control = ops.loop([1, 2], PROBES, lambda code: [f"alter vbit dc = {code}"])
    output, messages = spice.run_unchecked(LEAK_DECK % control, tmp_path, "leak")
    result = ops.read(output, messages, [1, 2], PROBES)
    assert result.failed == [1]
    assert result.converged[2]["b"] == pytest.approx(0.5 - 250e-12, abs=1e-12)


def test_solve_runs_the_codes_after_a_failure_again(tmp_path):
    runs = []

    def run(codes):
        runs.append(list(codes))
        folder = tmp_path / str(len(runs))
        folder.mkdir()
        output, messages = spice.run_unchecked(LEAK_DECK % ops.loop(codes, PROBES, lambda code: [f"alter vbit dc = {code}"]),
                                               folder, "leak")
        return ops.read(output, messages, codes, PROBES)

    result = ops.solve([1, 2], run)
    assert runs == [[1, 2], [2]]
    assert result.failed == [1]
    assert result.converged[2]["b"] == 0.5
    assert result.converged[2]["out"] == pytest.approx(1.0, abs=1e-12)


def stored_run(failing):
    """A run over any codes whose listed codes fail and whose others read out = 10 code."""
    calls = []

    def run(codes):
        calls.append(list(codes))
        return ops.Result(converged={code: {"out": 10.0 * code} for code in codes if code not in failing},
                          failed=[code for code in codes if code in failing])
    return run, calls


@pytest.mark.parametrize("codes, runs", [
    ([0, 1, 2, 3, 4], [[0, 1, 2, 3, 4], [2, 3, 4], [4]]),
    ([4, 3, 2, 1, 0], [[4, 3, 2, 1, 0], [2, 1, 0], [0]]),
])
def test_solve_restarts_after_each_failure_in_either_order(codes, runs):
    run, calls = stored_run({1, 3})
    result = ops.solve(codes, run)
    assert calls == runs
    assert result.failed == [code for code in codes if code in (1, 3)]
    assert result.converged == {code: {"out": 10.0 * code} for code in codes if code not in (1, 3)}


def test_solve_without_failures_loads_once():
    run, calls = stored_run(set())
    assert len(ops.solve(list(range(32)), run).converged) == 32
    assert calls == [list(range(32))]


def test_solve_refuses_a_run_that_lost_a_code():
    with pytest.raises(spice.SpiceError, match="gave codes"):
        ops.solve([0, 1, 2], lambda codes: ops.Result(converged={code: {} for code in codes[:-1]}))


# THE FILTER'S DECK

@pytest.mark.parametrize("code, levels", [
    (0, ["0", "0", "0", "0", "0"]),
    (1, ["0", "0", "0", "0", "$high"]),
    (5, ["0", "0", "$high", "0", "$high"]),
    (16, ["$high", "0", "0", "0", "0"]),
    (31, ["$high"] * 5),
])
def test_pin_levels_put_the_code_most_significant_first(code, levels):
    assert ops.pin_levels(code) == [f"alter vtrim{bit} dc = {level}" for bit, level in zip((4, 3, 2, 1, 0), levels)]


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_five_bits_raises(code):
    with pytest.raises(ValueError, match="does not fit"):
        ops.pin_levels(code)


def test_filter_deck_loads_once_and_alters_the_pins(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("* leaves only\n")
    text = ops.filter_deck(Path("/h.spice"), netlist, ".include /c.spice", 85)
    assert ".temp 85" in text
    assert "reset" not in text and "alterparam" not in text and "code_pins" not in text
    assert text.count("\nop\n") == 32 and text.count("\ndestroy all\nop\n") == 32
    assert "\nlet high = @vdd[dc]\n" in text
    for bit in range(5):
        assert f"\nvtrim{bit} drive{bit} 0 dc 0\nrdrive{bit} drive{bit} trim{bit} 1k\n" in text
    code_5 = text[text.index('echo "op_code = 5"'):text.index('echo "op_code = 6"')]
    assert "alter vtrim2 dc = $high\nalter vtrim1 dc = 0\nalter vtrim0 dc = $high\n" in code_5
    assert "\nxsensor iin 0 photodiode\n" in text
    assert "\nxdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 " in text
    assert "\nxadc adc analog_ground avdd_adc 0 adc_input\n" in text
    assert "print v(analog_ground) v(xdut.xint1.x)" in text


def test_filter_loop_without_its_sources_fails(tmp_path):
    control = ops.loop(CODES, PROBES, ops.pin_levels, ops.PIN_HIGH)
    output, messages = spice.run_unchecked(LOOP_DECK % control, tmp_path, "loop")
    with pytest.raises(spice.SpiceError, match="no such device"):
        ops.read(output, messages, CODES, PROBES)
