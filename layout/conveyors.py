import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conveyor
import devices as dev
from conveyor import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["moccii", "moccii_input", "moccii_tap", "moccii_lowpass"]
LOAD = "res_50k"

# BENCH LOAD: the segments in one strip over a substrate tap
SEGMENT_GAP = 1.0
TAP_GAP = 2.0             # lower heads to the tap strip
TAP_HEIGHT = 0.6

# Z+ outputs of the feedback conveyor's floorplan; any further Z+ port of a cell joins the
# groups of the last one, so its mirror devices are interleaved with the others
DRAWN_OUTPUTS = ("zp1", "zp2")


def floorplan(ports):
    extra = [port for port in ports if port.startswith("zp") and port not in DRAWN_OUTPUTS]
    last = DRAWN_OUTPUTS[-1]

    def widened(group):
        names = []
        for name in group:
            names.append(name)
            if name.endswith(f"_{last}"):
                names += [name[:-len(last)] + output for output in extra]
        return names

    return [(row, kind, dummies, [(well, [widened(group) for group in groups]) for well, groups in segments])
            for row, kind, dummies, segments in conveyor.FLOORPLAN]


def build(name):
    netlist = ROOT / "cells" / f"{name}.spice"
    ports, _ = conveyor.read_netlist(netlist, name)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = conveyor.draw(layout, netlist, name, labels=True, floorplan=floorplan(ports))
    unlabelled = sorted(set(ports) - set(pins))
    if unlabelled:
        raise LayoutError(f"{name}: ports without a pin: {', '.join(unlabelled)}")
    output = ROOT / "build" / "gds" / f"{name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = dev.bounding(cell)
    print(f"{name}: {box.width:.2f} x {box.height:.2f} um, {output.relative_to(ROOT)}")


def build_load():
    """res_50k on its own, so that a bench's X load can be simulated as drawn too."""
    netlist = ROOT / "cells" / f"{LOAD}.spice"
    count, width, body = dev.series_resistor(netlist, LOAD)
    start, end, substrate = conveyor.read_netlist(netlist, LOAD)[0]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(LOAD)
    top = dev.snap(2 * dev.RESISTOR_HEAD + body + TAP_GAP + TAP_HEIGHT)
    chain, dummies = dev.series_strip(cell, 0.0, top, width, body, count, SEGMENT_GAP)

    # substrate tap under the strip, the dummies' heads tied down to it
    foot = dummies[0][0].y1 - TAP_GAP
    strip = dev.Rect(dummies[0][0].x1, foot - TAP_HEIGHT, dummies[1][0].x2, foot)
    dev.tap(cell, "p", strip, top="m1", hvi=False)
    for low, high in dummies:
        dev.rect(cell, "m1", low.x1, strip.y1, low.x2, high.y2)

    # the chain's free ends: the first segment's top, and the last one's top for an even count
    first = chain[0][1]
    last = chain[-1][1] if count % 2 == 0 else chain[-1][0]
    for net, area in ((start, first), (end, last), (substrate, strip)):
        dev.label(cell, "m1", area.cx, area.cy, net)

    output = ROOT / "build" / "gds" / f"{LOAD}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = dev.bounding(cell)
    print(f"{LOAD}: {box.width:.2f} x {box.height:.2f} um, {output.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        for name in sys.argv[1:] or CELLS + [LOAD]:
            build_load() if name == LOAD else build(name)
    except LayoutError as error:
        sys.exit(f"conveyors: {error}")
