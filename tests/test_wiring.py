import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MACRO = CASES / "wiring_macro.spice"
LEAVES = CASES / "wiring_leaves"
SCHEMATIC = CASES / "wiring_schematic.spice"




def run(macro=MACRO, leaves=LEAVES, schematic=SCHEMATIC):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(macro),
                           "--leaves", str(leaves), "--schematic", str(schematic)], capture_output=True, text=True)


def variant(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# KNOWN ANSWERS (fF): macro, leaves, top level

TOY = {
    "sum": (284, 17, 267),
    "node1": (126, 31, 95),
    "node2": (237, 7, 230),
    "node3": (100, 0, 100),
    "hold": (30, 0, 30),
    "quiet": (40, 0, 40),
    "iin": (100, 0, 100),
    "iout": (210, 0, 210),
    "iout_bp": (190, 0, 190),
    "iout_br": (220, 0, 220),
    "iout_hp": (180, 0, 180),
    "agnd": (507, 7, 500),
    "avss": (2099, 39, 2060),
    "trim2": (12, 0, 12),
    "ib_int1": (80, 0, 80),
    "avdd": (0, 0, 0),
}


def check(result, expected):
    for net, values in expected.items():
        assert result.row(net) == pytest.approx(values, abs=1e-6), net


def test_toy_macro_known_answers():
    result = wiring.measure(MACRO, LEAVES, SCHEMATIC)
    check(result, TOY)
    assert result.nets[:len(wiring.INTEREST)] == wiring.INTEREST
    assert "xa_inner" not in result.nets
    assert set(result.nets) == set(wiring.INTEREST) | {"avdd", "avss", "ib_int1", "trim0", "trim1", "trim2", "trim3", "trim4"}


def test_coupling_of_a_wire_load_net():
    result = wiring.measure(MACRO, LEAVES, SCHEMATIC)
    assert [(other, round(macro, 6), round(leaves, 6), round(added, 6)) for other, macro, leaves, added in result.others("sum")] \
        == [("avss", 260, 10, 250), ("trim2", 12, 0, 12), ("node1", 8, 3, 5), ("xa_inner", 4, 4, 0)]
    assert [(other, round(added, 6)) for other, _, _, added in result.others("node2")] == [("avss", 150), ("ib_int1", 80)]


def test_instance_order_does_not_matter(tmp_path):
    text = SCHEMATIC.read_text()
    first, second = "xa sum node1 agnd avss leaf_a\n", "xb node1 node2 agnd avss leaf_b\n"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(text.replace(first + second, second + first))
    assert schematic.read_text() != text
    check(wiring.measure(MACRO, LEAVES, schematic), TOY)


def test_plates_in_either_order(tmp_path):
    def swapped(path, target):
        lines = []
        for line in path.read_text().splitlines():
            tokens = line.split()
            lines.append(" ".join([tokens[0], tokens[2], tokens[1], tokens[3]]) if line.startswith("Cw") else line)
        target.write_text("\n".join(lines) + "\n")
        return target

    leaves = tmp_path / "leaves"
    leaves.mkdir()
    for path in LEAVES.glob("*.spice"):
        swapped(path, leaves / path.name)
    check(wiring.measure(swapped(MACRO, tmp_path / "macro.spice"), leaves, SCHEMATIC), TOY)


def test_joined_ports_drop_the_capacitor_between_them(tmp_path):
    # leaf_a's in and out on one net: 10 + 4 + 2 fF, not 17 + 5, and its 3 fF between them is gone
    schematic = variant(tmp_path, SCHEMATIC, "xb node1", "xc hold hold agnd avss leaf_a\nxb node1")
    result = wiring.measure(MACRO, LEAVES, schematic)
    assert result.row("hold") == pytest.approx((30, 16, 14), abs=1e-6)
    assert result.row("agnd") == pytest.approx((507, 8, 499), abs=1e-6)
    assert result.row("avss") == pytest.approx((2099, 51, 2048), abs=1e-6)


# BUDGETS, BOTH WAYS

def normalized(text):
    return [" ".join(line.split()) for line in text.splitlines()]


def test_cli_prints_the_table_and_the_budgets():
    result = run()
    assert result.returncode == 0, result.stderr
    lines = normalized(result.stdout)
    assert "sum 284.00 17.00 267.00 at most 500, met" in lines
    assert "node1 126.00 31.00 95.00 at most 200, met" in lines
    assert "node2 237.00 7.00 230.00 at most 200, missed" in lines
    assert "node3 100.00 0.00 100.00 at most 200, met" in lines
    assert "agnd 507.00 7.00 500.00" in lines
    assert "sum trim2 12.00 0.00 12.00" in lines
    assert "node2 ib_int1 80.00 0.00 80.00" in lines


def test_budgets_the_other_way_round(tmp_path):
    macro = variant(tmp_path, MACRO, "Cw9 ib_int1 node2 8e-14", "Cw9 ib_int1 node1 2e-13")
    result = run(macro=macro)
    assert result.returncode == 0, result.stderr
    lines = normalized(result.stdout)
    assert "node1 326.00 31.00 295.00 at most 200, missed" in lines
    assert "node2 157.00 7.00 150.00 at most 200, met" in lines


def test_sum_over_budget_misses(tmp_path):
    macro = variant(tmp_path, MACRO, "Cw0 sum avss 2.6e-13", "Cw0 sum avss 5.1e-13")
    assert "sum 534.00 17.00 517.00 at most 500, missed" in normalized(run(macro=macro).stdout)


# BAD INPUT FAILS WITH ONE LINE

def failure(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("wiring: ") and words in lines[0], result.stderr


def test_missing_macro_fails(tmp_path):
    failure(run(macro=tmp_path / "absent.spice"), "cannot read")


def test_missing_schematic_fails(tmp_path):
    failure(run(schematic=tmp_path / "absent.spice"), "cannot read")


def test_missing_leaf_netlist_fails(tmp_path):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    shutil.copy(LEAVES / "leaf_a.spice", leaves)
    failure(run(leaves=leaves), "no reduced netlist")


@pytest.mark.parametrize("old, new, words", [
    ("Cw3 trim2 sum 1.2e-14", "Cw3 trim2 sum 1.2e-1x", "not a capacitance"),
    ("Cw3 trim2 sum 1.2e-14", "Cw3 trim2 sum", "not of the form"),
    ("Cw3 trim2 sum 1.2e-14", "Cw3 trim2 sum -1.2e-14", "negative"),
    ("Cw3 trim2 sum 1.2e-14", "Cw3 sum sum 1.2e-14", "both plates"),
    ("Cw3 trim2 sum 1.2e-14", "R3 trim2 sum 1k", "cannot read the line"),
    ("Cw13 quiet avss 4e-14\n", "", "no net quiet"),
    (".ends hammer_pole", "", "no .ends"),
    (".subckt hammer_pole", ".subckt other", "not hammer_pole"),
], ids=["garbled value", "no value", "negative", "one net", "resistor", "no quiet", "no ends", "other cell"])
def test_garbled_macro_fails(tmp_path, old, new, words):
    failure(run(macro=variant(tmp_path, MACRO, old, new)), words)


def test_garbled_leaf_fails(tmp_path):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    shutil.copy(LEAVES / "leaf_a.spice", leaves)
    variant(leaves, LEAVES / "leaf_b.spice", "Cw1 out avss 7e-15", "Cw1 out avss 7f")
    failure(run(leaves=leaves), "not a capacitance")


def test_instance_with_the_wrong_pin_count_fails(tmp_path):
    schematic = variant(tmp_path, SCHEMATIC, "xa sum node1 agnd avss leaf_a", "xa sum node1 agnd leaf_a")
    failure(run(schematic=schematic), "has 3 nets")


def test_bare_capacitor_in_the_schematic_fails(tmp_path):
    schematic = variant(tmp_path, SCHEMATIC, ".ends", "cwire_sum sum avss 0.3p\n.ends")
    failure(run(schematic=schematic), "cannot read the line")
