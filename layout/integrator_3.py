import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from bank import centred_map, read_netlist, unit_counts
from integrator import ROOT, build

ROWS, COLUMNS = 16, 16        # inside the dummy ring
BIT_COLUMNS = (4, 6, 8, 10, 12)


if __name__ == "__main__":
    counts = unit_counts(read_netlist(ROOT / "cells" / "integrator_3.spice"))
    build("integrator_3", centred_map(ROWS, COLUMNS, counts), BIT_COLUMNS)
