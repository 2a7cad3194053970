import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conveyor
import devices as dev

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "bias.spice"
OUTPUT = ROOT / "build" / "gds" / "bias.gds"
CELL = "bias"

OUTPUTS = [f"{index}" for index in range(9)] + ["a"]

# FLOORPLAN
# The outputs and their reference branch share one mirror group and one cascode group. Four
# fingers of each mirror put every device's centroid on the row centre.
# xm2 is shared out over two isolated p-wells on either side of xm1's, so the pair has one
# centroid under one deep n-well, while each keeps the body the schematic gives it. Fingers in
# deep n-well stay at 12.5 um, because every n diffusion there must lie within 15 um of a p tap.
FLOORPLAN = [
    ("mirror_n", "n", True, [("substrate", [["xm5r"] + [f"xo{name}" for name in OUTPUTS]])], {"fewest": 4}),
    ("cascode_n", "n", True, [("substrate", [["xm5c"] + [f"xc{name}" for name in OUTPUTS]])]),
    ("startup_n", "n", False, [("substrate", [["xms", "xmg", "xml"], ["xm6d"]])]),
    ("core_n", "n", True, [("pwell", [["xm2"]]), ("pwell", [["xm1"]]), ("pwell", [["xm2"]])], {"widest": 12.5}),
    ("mirror_p", "p", True, [("avdd", [["xm3", "xm4", "xm5", "xm6"]])]),
    ("startup_p", "p", False, [("avdd", [["xmu"], ["xmp"]])]),
]

# Inner nets that the start-up bench sets with .nodeset, labelled so the extracted netlist keeps them
PROBES = ["vbn", "vbp", "nr", "vbo", "vcn", "nref", "kick", "sense"] + [f"n{name}" for name in OUTPUTS]


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top, pins = conveyor.draw(layout, NETLIST, CELL, labels=True, floorplan=FLOORPLAN, probes=PROBES)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = dev.bounding(top)
    print(f"{CELL}: {box.width:.2f} x {box.height:.2f} um, {OUTPUT}")
    return top, pins


if __name__ == "__main__":
    try:
        build()
    except conveyor.LayoutError as error:
        sys.exit(f"bias: {error}")
