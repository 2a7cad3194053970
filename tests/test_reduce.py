import subprocess
import sys
from pathlib import Path

import pytest

import reduce

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(source), str(target)],
                          capture_output=True, text=True)


def reduced(tmp_path, source):
    target = tmp_path / "reduced.spice"
    result = run(source, target)
    assert result.returncode == 0, result.stderr
    return result.stdout, target.read_text()


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            positional = [token for token in tokens if "=" not in token]
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (positional[1:-1], positional[-1], parameters)
    return found


def junctions(parameters):
    """The junction areas and perimeters of one reduced device, as numbers."""
    return {key: float(parameters[key]) for key in ("ad", "as", "pd", "ps")}

def net_capacitance(text):
    totals = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + float(value)
    return totals


def reversed_devices(source, tmp_path):
    lines = source.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    devices.reverse()
    rewritten = [devices.pop(0) if line.startswith("X") else line for line in lines]
    target = tmp_path / source.name
    target.write_text("\n".join(rewritten) + "\n")
    return target


# MERGED FINGERS
def test_unequal_fingers_take_the_mean(tmp_path):
    _, text = reduced(tmp_path, CASES / "reduce_fingers.spice")
    nets, model, parameters = instances(text)["X0"]
    assert nets == ["out", "in", "avss", "avss"]
    assert model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert parameters["m"] == parameters["mult"] == "2"
    assert junctions(parameters) == {"ad": 2.0, "as": 1.0, "pd": 6.0, "ps": 4.0}
    assert (parameters["w"], parameters["l"]) == ("5", "1")


def test_swapped_finger_gives_its_drain_area_to_the_source(tmp_path):
    _, text = reduced(tmp_path, CASES / "reduce_fingers.spice")
    nets, _, parameters = instances(text)["X1"]
    assert nets == ["a", "g2", "b", "avss"]
    assert parameters["m"] == parameters["mult"] == "2"
    assert junctions(parameters) == {"ad": 15.5, "as": 6.0, "pd": 36.5, "ps": 27.0}


def test_swapped_finger_first_keeps_its_own_orientation(tmp_path):
    _, text = reduced(tmp_path, reversed_devices(CASES / "reduce_fingers.spice", tmp_path))
    nets, _, parameters = instances(text)["X4"]
    assert nets == ["b", "g2", "a", "avss"]
    assert junctions(parameters) == {"ad": 6.0, "as": 15.5, "pd": 27.0, "ps": 36.5}
    _, _, parameters = instances(text)["X3"]
    assert junctions(parameters) == {"ad": 2.0, "as": 1.0, "pd": 6.0, "ps": 4.0}


def test_shorted_dummy_goes_and_the_rest_stay(tmp_path):
    summary, text = reduced(tmp_path, CASES / "reduce_fingers.spice")
    found = instances(text)
    assert sorted(found) == ["X0", "X1", "X5", "X6"]
    assert "m" not in found["X6"][2]
    assert "X5 net_1 net_2 avss sky130_fd_pr__res_high_po w=1 l=18.07" in text.splitlines()
    assert summary.strip() == "fingers: 6 transistors to 3, 0 MIM units to 0, 4 wiring capacitors kept"


def test_different_gate_width_length_bulk_or_model_do_not_merge(tmp_path):
    source = CASES / "reduce_distinct.spice"
    for case in (source, reversed_devices(source, tmp_path)):
        _, text = reduced(tmp_path, case)
        found = instances(text)
        assert len(found) == 7
        assert not any("m" in parameters for _, _, parameters in found.values())


def test_continuation_lines_and_parameter_order(tmp_path):
    _, text = reduced(tmp_path, CASES / "reduce_continued.spice")
    _, _, parameters = instances(text)["X0"]
    assert parameters["m"] == "2"
    assert junctions(parameters) == {"ad": 2.0, "as": 3.0, "pd": 6.0, "ps": 8.0}


# MIM UNITS
def test_mim_units_merge_only_with_the_same_plates_in_order(tmp_path):
    summary, text = reduced(tmp_path, CASES / "reduce_mim.spice")
    found = instances(text)
    assert sorted(found) == ["X0", "X1", "X3", "X4"]
    nets, _, parameters = found["X0"]
    assert nets == ["top", "bottom"]
    assert parameters == {"l": "18.3", "w": "18.3", "m": "2", "mf": "2"}
    assert found["X1"][0] == ["c", "d"] and found["X3"][0] == ["d", "c"]
    assert "m" not in found["X1"][2] and "m" not in found["X3"][2]
    assert found["X4"][2] == {"l": "17", "w": "17"}
    assert summary.strip() == "mim: 0 transistors to 0, 5 MIM units to 4, 1 wiring capacitors kept"


# WHAT MUST NOT CHANGE
@pytest.mark.parametrize("name", ["reduce_fingers", "reduce_distinct", "reduce_mim"])
def test_header_ports_and_net_capacitance_unchanged(tmp_path, name):
    source = (CASES / f"{name}.spice").read_text()
    _, text = reduced(tmp_path, CASES / f"{name}.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "layout/reduce.py" in lines[0] and "Magic" in lines[0]
    assert lines[1] == source.splitlines()[1]
    assert net_capacitance(text) == net_capacitance(source)
    assert net_capacitance(source)


@pytest.mark.parametrize("name", ["reduce_fingers", "reduce_distinct", "reduce_continued"])
def test_sum_of_m_is_the_fingers_that_are_not_dummies(tmp_path, name):
    source = CASES / f"{name}.spice"
    cell, _, body, counts = reduce.read(source)
    _, text = reduced(tmp_path, source)
    fingers = sum(int(parameters.get("m", 1)) for _, model, parameters in instances(text).values()
                  if reduce.is_transistor(model))
    assert fingers == counts["transistors"] - counts["dummies"]
    assert fingers > 0


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("name, message", [
    ("reduce_garbled", "'ps' after the parameters"),
    ("reduce_garbled_capacitor", "'1.2e-15fF' is not a number"),
    ("reduce_unknown_letter", "unknown element letter 'D'"),
    ("reduce_no_width", "X0 has no w"),
    ("reduce_empty_subckt", "is empty"),
    ("reduce_empty", "no .subckt"),
    ("reduce_missing", "cannot read"),
])
def test_bad_input_fails_with_a_message(tmp_path, name, message):
    target = tmp_path / "reduced.spice"
    result = run(CASES / f"{name}.spice", target)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not target.exists()


# COMMITTED SCHEMATICS
def kit_transistor_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines
            if not line.startswith("*") and any(reduce.is_transistor(token) for token in line.split())]


def test_cells_give_m_and_mult_together():
    unequal = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for line in kit_transistor_lines(path):
            parameters = dict(token.lower().split("=", 1) for token in line.split() if "=" in token)
            if ("m" in parameters or "mult" in parameters) and parameters.get("m") != parameters.get("mult"):
                unequal.append(f"{path.name}: {line}")
    assert not unequal, "m and mult differ:\n" + "\n".join(unequal)


# SCALE SUFFIXES
@pytest.mark.parametrize("text, value", [("6.2388k", 6238.8), ("2meg", 2e6), ("2MEG", 2e6), ("3.5u", 3.5e-6),
                                         ("1.5m", 1.5e-3), ("4f", 4e-15), ("0.775", 0.775), ("1e-15", 1e-15)])
def test_a_scaled_number_is_read(text, value):
    assert reduce.number_of(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "k", "1.2e-15fF", "", "meg2"])
def test_a_garbled_number_fails(text):
    with pytest.raises(reduce.ReduceError, match="is not a number"):
        reduce.number_of(text, "here")
