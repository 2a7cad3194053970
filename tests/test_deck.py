from simulation import deck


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
