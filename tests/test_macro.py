import shutil
from pathlib import Path

import klayout.db as db
import pytest

import hammer_pole
import lef
from devices import Rect, cut_array

ROOT = Path(__file__).resolve().parent.parent

KIT = ROOT / "tests" / "cases" / "kit_ngspice"


# LEF ABSTRACT
def test_lef_places_pins_from_the_boundary_corner():
    text = lef.macro("toy", Rect(5, 5, 15, 25), [("a", "m3", Rect(5, 6, 6, 7)), ("avdd", "m4", Rect(14, 10, 15, 13))],
                     {"m1": [Rect(5, 5, 15, 25)], "m3": [Rect(6, 5, 15, 25), Rect(5, 8, 6, 25)]},
                     {"a": "INPUT", "avdd": "INOUT"}, gate_area={"a": 4.5, "avdd": 0.0})
    lines = [line.strip() for line in text.splitlines()]
    assert "SIZE 10 BY 20 ;" in lines
    pin_a = lines.index("PIN a")
    assert lines[pin_a + 1:pin_a + 8] == ["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAGATEAREA 4.5 LAYER met3 ;", "PORT",
                                          "LAYER met3 ;", "RECT 0 1 1 2 ;", "END"]
    pin_avdd = lines.index("PIN avdd")
    assert lines[pin_avdd + 2] == "USE POWER ;" and lines[pin_avdd + 3] == "PORT" and lines[pin_avdd + 5] == "RECT 9 5 10 8 ;"
    obs = lines.index("OBS")
    assert lines[obs + 1:obs + 6] == ["LAYER met1 ;", "RECT 0 0 10 20 ;", "LAYER met3 ;", "RECT 1 0 10 20 ;", "RECT 0 3 1 20 ;"]
    assert lines[-1] == "END LIBRARY"


@pytest.mark.parametrize("pins, message", [
    ([], "no pins"),
    ([("a", "m9", Rect(0, 0, 1, 1))], "no LEF layer"),
    ([("a", "m3", Rect(-1, 0, 1, 1))], "outside the boundary"),
    ([("a", "m3", Rect(0, 0, 1, 21))], "outside the boundary"),
    ([("b", "m3", Rect(0, 0, 1, 1))], "no direction"),
])
def test_lef_refuses_a_bad_pin(pins, message):
    with pytest.raises(ValueError, match=message):
        lef.macro("toy", Rect(0, 0, 10, 20), pins, {"m1": [Rect(0, 0, 10, 20)]}, {"a": "INPUT"})


def test_lef_refuses_an_obstruction_on_no_layer():
    with pytest.raises(ValueError, match="obstruction on m9"):
        lef.macro("toy", Rect(0, 0, 10, 20), [("a", "m3", Rect(0, 0, 1, 1))], {"m9": [Rect(0, 0, 10, 20)]}, {"a": "INPUT"})


# GATE AREA BEHIND EACH PIN
def test_gate_area_is_summed_through_the_leaves():
    areas = hammer_pole.gate_areas(["avdd", "avss", "code", "sense"], ROOT / "tests" / "cases" / "gate_cells")
    assert areas == {"avdd": 0.0, "avss": 0.0, "code": pytest.approx(3 * 2 * 2 + 1 * 0.5 * 4), "sense": pytest.approx(2.0)}


def test_gate_area_needs_the_top_cell(tmp_path):
    (tmp_path / "stage.spice").write_text(".subckt stage g d avdd\n.ends stage\n")
    with pytest.raises(hammer_pole.LayoutError, match="no subcircuit hammer_pole"):
        hammer_pole.gate_areas(["code"], tmp_path)


# KIT RESISTANCE AT 85 C
def test_kit_resistance_is_raised_by_its_own_coefficients():
    ohms = hammer_pole.kit_resistance(KIT, 85.0)
    assert ohms["m4"] == pytest.approx(0.04 * (1 + 2e-3 * 60 + 1e-6 * 3600), rel=1e-12)
    assert ohms["m2"] == pytest.approx(0.2 * 1.06, rel=1e-12)
    assert ohms["via1"] == pytest.approx(10 * 1.06, rel=1e-12)
    assert ohms["via3"] == pytest.approx(4 * (1 + 3e-3 * 60 - 1e-5 * 3600), rel=1e-12)
    assert ohms["m5"] == pytest.approx(0.03 * 1.18, rel=1e-12)
    assert ohms["via4"] == pytest.approx(0.8 * 1.12, rel=1e-12)
    assert hammer_pole.kit_resistance(KIT, 25.0)["m3"] == pytest.approx(0.05, rel=1e-12)


def test_kit_resistance_starts_from_the_models_tnom(tmp_path):
    shutil.copytree(KIT, tmp_path / "kit")
    model = tmp_path / "kit" / "sky130_fd_pr__model__r+c.model.spice"
    model.write_text(model.read_text().replace("tnom = 25.0", "tnom = 30.0"))
    assert hammer_pole.kit_resistance(tmp_path / "kit", 85.0)["m2"] == pytest.approx(0.2 * 1.055, rel=1e-12)
    model.write_text(model.read_text().replace("tnom = 30.0", ""))
    with pytest.raises(hammer_pole.LayoutError, match="no tnom"):
        hammer_pole.kit_resistance(tmp_path / "kit")


def test_a_kit_without_its_files_fails(tmp_path):
    with pytest.raises(hammer_pole.LayoutError, match="is not in the kit"):
        hammer_pole.kit_resistance(tmp_path)


def test_a_kit_without_a_coefficient_fails(tmp_path):
    shutil.copytree(KIT, tmp_path / "kit")
    model = tmp_path / "kit" / "sky130_fd_pr__model__r+c.model.spice"
    model.write_text(model.read_text().replace("tc1rm4", "tc1rm9"))
    with pytest.raises(hammer_pole.LayoutError, match="tc1rm4"):
        hammer_pole.kit_resistance(tmp_path / "kit")


# VIA CUTS
@pytest.mark.parametrize("area, layer, count", [(Rect(0, 0, 1.0, 2.16), "via1", 18), (Rect(0, 0, 0.4, 3.8), "via3", 9),
                                                (Rect(0, 0, 1.0, 2.16), "via2", 10)])
def test_cuts_in_counts_what_cut_array_draws(area, layer, count):
    layout = db.Layout()
    cell = layout.create_cell("toy")
    size, space, margin = hammer_pole.CUT_RULES[layer]
    assert len(cut_array(cell, layer, area, size, space, margin)) == count
    assert hammer_pole.cuts_in(area, layer) == count


# CHANNEL COLUMNS
def column(net, x1, start, end):
    one = hammer_pole.Column(net, x1, x1 + 0.4, start, "toy")
    one.end = end
    return one


@pytest.mark.parametrize("gap", [0.0, 0.35, -0.2])
def test_columns_of_two_nets_that_meet_are_found_in_either_order(gap):
    first, second = column("sum", 10.0, 0.0, -20.0), column("node1", 10.4 + gap, 0.0, -10.0)
    for pair in ([first, second], [second, first]):
        with pytest.raises(hammer_pole.LayoutError, match="columns meet"):
            hammer_pole.check_columns(pair)


def test_columns_apart_or_on_one_net_pass():
    hammer_pole.check_columns([column("sum", 10.0, 0.0, -20.0), column("node1", 10.8, 0.0, -10.0)])
    hammer_pole.check_columns([column("sum", 10.0, 0.0, -20.0), column("sum", 10.2, 0.0, -10.0)])
    hammer_pole.check_columns([column("sum", 10.0, 0.0, -20.0), column("node1", 10.0, -30.0, -50.0)])


# LEAVES KEPT APART
def toy_leaf(layout, name, boxes):
    cell = layout.create_cell(name)
    for box in boxes:
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(*box))
    return cell


def test_leaves_that_meet_are_found_in_either_order():
    layout = db.Layout()
    one = toy_leaf(layout, "one", [(0, 0, 10, 10)])
    other = toy_leaf(layout, "other", [(0, 0, 10, 10)])
    first = ("one", one, db.DTrans(), Rect(0, 0, 10, 10))
    second = ("other", other, db.DTrans(db.DVector(11, 0)), Rect(11, 0, 21, 10))
    for placed in ([first, second], [second, first]):
        with pytest.raises(hammer_pole.LayoutError, match="within 2"):
            hammer_pole.check_apart(placed, gap=2.0)
    hammer_pole.check_apart([first, ("other", other, db.DTrans(db.DVector(13, 0)), Rect(13, 0, 23, 10))], gap=2.0)


def test_a_box_may_reach_over_a_leaf_where_that_leaf_draws_nothing():
    layout = db.Layout()
    tall = toy_leaf(layout, "tall", [(0, 0, 5, 30), (5, 0, 10, 10)])      # an L: nothing above x 5, y 10
    flat = toy_leaf(layout, "flat", [(0, 0, 10, 5)])
    placed = [("tall", tall, db.DTrans(), Rect(0, 0, 10, 30)), ("flat", flat, db.DTrans(db.DVector(8, 15)), Rect(8, 15, 18, 20))]
    hammer_pole.check_apart(placed, gap=2.0)
    placed[1] = ("flat", flat, db.DTrans(db.DVector(6, 15)), Rect(6, 15, 16, 20))
    with pytest.raises(hammer_pole.LayoutError, match="tall and flat"):
        hammer_pole.check_apart(placed, gap=2.0)
