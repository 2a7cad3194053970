import re
from pathlib import Path

import pytest

from benches import noise_filter
from simulation import deck, operating_points as ops

CASES = Path(__file__).parent / "cases"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)
KIT = "sky130_fd_pr__"


def test_missing_cells_skips_what_the_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt moccii_feedback y x zp1 zp2 zn ibias avdd avss\n.ends\n"
                       ".SUBCKT integrator_1 in outp fb agnd trim4 trim3 trim2 trim1 trim0 ibias avdd avss\n.ends\n")
    missing = deck.missing_cells(netlist)
    assert "cells/moccii_feedback.spice" not in missing
    assert "cells/moccii.spice" in missing
    assert "cells/hammer_pole.spice" in missing
    assert "benches/frontend.spice" in missing


def test_missing_cells_with_empty_netlist_lists_every_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    assert deck.missing_cells(netlist) == deck.OTHER_CELLS


# FLAT MACRO AGAINST THE SCHEMATIC TOP LEVEL
# The flat netlist defines hammer_pole with its own wiring: no schematic of it and no estimated loads.
# A netlist of the leaves alone takes both.

def filter_decks(netlist):
    header = CASES / "leaf_cells.spice"  # any readable file: only its include line is checked
    return {
        "ac": deck._ac_deck(16, 27, header, netlist, "ac", list(deck.OUTPUTS), fine=True),
        "operating points": ops.filter_deck(header, netlist, deck.cell_includes(netlist), 27),
        "noise": noise_filter.filter_deck(16, 27, header, netlist, "noise.txt"),
    }


def definitions(text):
    """Subcircuits that a deck defines, through its includes, by name and count, and those it instantiates."""
    defined, used = {}, set()
    for path in INCLUDE.findall(text)[1:]:
        for name in deck.SUBCKT.findall(Path(path).read_text()):
            defined[name.lower()] = defined.get(name.lower(), 0) + 1
        used |= subckt_uses(Path(path).read_text())
    return defined, used | subckt_uses(text)


def subckt_uses(text):
    uses = set()
    for line in text.splitlines():
        body = re.sub(r"\{[^}]*\}", "", line.split(";")[0])
        tokens = [token for token in body.split() if "=" not in token]
        if len(tokens) > 2 and tokens[0][0] in "xX" and not tokens[-1].startswith(KIT):
            uses.add(tokens[-1].lower())
    return uses


def test_flat_macro_takes_no_wire_loads():
    assert deck.wire_loads(CASES / "flat_filter.spice") == ""


def test_schematic_top_level_takes_the_wire_loads():
    text = deck.wire_loads(CASES / "leaf_cells.spice")
    assert text.splitlines() == [f".include {deck.ROOT / 'benches' / 'wire_loads.spice'}", deck.WIRES]


def test_flat_macro_keeps_the_front_end_and_drops_the_schematic():
    missing = deck.missing_cells(CASES / "flat_filter.spice")
    assert "cells/hammer_pole.spice" not in missing
    assert {"benches/frontend.spice", "cells/bias.spice", "cells/moccii.spice", "cells/res_50k.spice"} <= set(missing)


@pytest.mark.parametrize("kind", ["ac", "operating points", "noise"])
def test_flat_macro_decks(kind):
    netlist = CASES / "flat_filter.spice"
    text = filter_decks(netlist)[kind]
    assert "wire_loads" not in text
    assert "xwires" not in text
    assert "cells/hammer_pole.spice" not in text
    assert f".include {netlist}" in text
    defined, used = definitions(text)
    assert defined["hammer_pole"] == 1
    assert [name for name, count in defined.items() if count > 1] == []
    assert used - set(defined) == set()


@pytest.mark.parametrize("kind", ["ac", "operating points", "noise"])
def test_schematic_top_level_decks(kind):
    text = filter_decks(CASES / "leaf_cells.spice")[kind]
    assert text.count(deck.WIRES) == 1
    assert text.count("benches/wire_loads.spice") == 1
    assert text.count("cells/hammer_pole.spice") == 1
    defined, used = definitions(text)
    assert defined["hammer_pole"] == 1
    assert defined["wire_loads"] == 1
    assert [name for name, count in defined.items() if count > 1] == []
    assert used - set(defined) == set()


def test_uppercase_subckt_counts_as_the_flat_macro(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text((CASES / "flat_filter.spice").read_text().replace(".subckt hammer_pole", ".SUBCKT HAMMER_POLE"))
    assert deck.wire_loads(netlist) == ""
    assert "cells/hammer_pole.spice" not in deck.missing_cells(netlist)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        deck.wire_loads(tmp_path / "absent.spice")
