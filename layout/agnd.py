import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conveyor
from conveyor import MIM, RESISTOR, LayoutError
from devices import LAYERS, Rect, bounding, label, mim_unit, rect, series_strip, via, via_stack

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "agnd.spice"
OUTPUT = ROOT / "build" / "gds" / "agnd.gds"

# BUFFER: drawn by the conveyor generator, rows from bottom to top
BUFFER_FLOORPLAN = [
    ("load_n", "n", True, [("substrate", [["xm3", "xm4"]])], {"fewest": 4}),    # common centroid
    ("output_n", "n", True, [("substrate", [["xmno"], ["xmnr"], ["xmi0"]])]),
    ("bias_p", "p", True, [("avdd", [["xmb", "xmt"]])]),
    ("output_p", "p", True, [("avdd", [["xmpo", "xmdp"], ["xmpr1", "xmpr2"]])]),
    ("input", "p", True, [("nwell", [["xm1", "xm2"]])]),
]
COMPENSATION = ("xrz", "xcc")
# Internal nets leave at the lower edge too, so that their labels keep the schematic's names.
BUFFER_PINS = ["agnd", "avss", "avdd", "reference", "ibias", "o1", "nd", "gp", "tail", "rep"]
BUFFER_X = 94.0

# DIVIDER, RIPPLE FILTER AND FILTER CAPACITOR (left of the buffer)
DIVIDER_SEGMENTS = 20
FILTER_SEGMENTS = 10
DIVIDER_X = 0.0
FILTER_X = 70.0
STRIP_TOP = 158.0         # upper heads of both strips
SEGMENT_GAP = 1.0
FILTER_CAP_X = 4.0        # lower left corner of the capm square
FILTER_CAP_Y = 2.0
REFERENCE_X = 88.0        # metal 3 line from the filter's end down to the buses
AVDD_X = -2.5             # metal 2 line from the avdd bus up to the divider

# BUSES UNDER THE BUFFER
AVDD_BUS = -2.5           # metal 2 centres
REFERENCE_BUS = -4.0
AGND_BUS = (-7.0, -1.0)   # metal 4, across the decoupling's top plate strips
AVSS_BUS = (-13.0, -9.0)  # metal 3, into the decoupling's bottom plates

# EDGE PINS, below the avss bus
# avdd and ibias drop on metal 2 under the buses, agnd leaves its bus on metal 4 over the avss bus.
EDGE = -16.3
PIN_HEIGHT = 1.0
AVDD_DROP = 86.5          # left of the reference bus
AGND_PIN = (102.0, 112.0)
AVSS_PIN = (114.5, 117.5)
SUPPLY_PIN = 3.0

# AGND TRUNK STRAP: metal 4 over the buffer's agnd column, up to its top output row
TRUNK_STRAP = 4.5
TRUNK_JUNCTIONS = 4       # via2 heights on the column: the nMOS output row, two pMOS output tracks, the input gate

# DECOUPLING: one row right of the buffer
DECOUPLING_GAP = 2.0      # capm to capm; the bottom plates are joined in metal 3
DECOUPLING_CLEARANCE = 6.0
TAB = 1.0


# NETLIST
def chain(devices, names, start, end):
    """Orders series res_high_po segments from start to end; returns the names and their one (w, l)."""
    left = {name: devices[name] for name in names}
    order, node = [], start
    while left:
        step = [name for name, device in left.items() if node in device.nodes[:2]]
        if len(step) != 1:
            raise LayoutError(f"the segments {', '.join(sorted(names))} do not run in series from {start}")
        device = left.pop(step[0])
        if device.model != RESISTOR or device.nodes[2] != "avss":
            raise LayoutError(f"{device.name} is not a res_high_po segment on avss")
        order.append(device.name)
        node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
    if node != end:
        raise LayoutError(f"the segments from {start} end at {node}, the layout takes them to {end}")
    sizes = {(devices[name].w, devices[name].l) for name in order}
    if len(sizes) != 1:
        raise LayoutError(f"segments differ in size: {sorted(sizes)}")
    return order, sizes.pop()


def capacitors(devices, names, top, bottom):
    """The side of square MIMs from top to bottom plate, one size for all."""
    sides = set()
    for name in names:
        device = devices[name]
        if device.model != MIM or device.nodes != [top, bottom]:
            raise LayoutError(f"{name} is not a cap_mim_m3_1 from {top} to {bottom}")
        if device.w != device.l:
            raise LayoutError(f"{name}: only a square MIM is drawn")
        sides.add(device.w)
    if len(sides) != 1:
        raise LayoutError(f"{', '.join(names)} differ in size")
    return sides.pop()


def read_plan():
    ports, devices = conveyor.read_netlist(NETLIST, "agnd")
    if ports != ["avdd", "avss", "ibias", "agnd"]:
        raise LayoutError(f"agnd has ports {' '.join(ports)}")
    divider = [name for name in devices if name.startswith("xd")]
    ripple = [name for name in devices if name.startswith("xrf")]
    decoupling = sorted(name for name in devices if name.startswith("xcd"))
    divider, divider_size = chain(devices, divider, "avdd", "avss")
    ripple, ripple_size = chain(devices, ripple, "divided", "reference")
    if len(divider) != DIVIDER_SEGMENTS or len(ripple) != FILTER_SEGMENTS:
        raise LayoutError(f"the divider has {len(divider)} segments and the filter {len(ripple)}, "
                          f"the layout draws {DIVIDER_SEGMENTS} and {FILTER_SEGMENTS}")
    tap = [index for index, name in enumerate(divider) if "divided" in devices[name].nodes[:2]]
    # The strip is joined at its top after every odd segment, so the tap must sit there.
    if tap[0] % 2:
        raise LayoutError(f"divided follows segment {tap[0] + 1} from avdd, which the strip joins at its foot")

    buffer = {device for row in BUFFER_FLOORPLAN for _, groups in row[3]
              for group in groups for device in group} | set(COMPENSATION)
    drawn = buffer | set(divider) | set(ripple) | set(decoupling) | {"xcf"}
    if drawn != set(devices):
        extra, missing = sorted(set(devices) - drawn), sorted(drawn - set(devices))
        raise LayoutError(f"the layout leaves out {extra} and draws {missing} that the netlist lacks")
    return {
        "divider": divider_size, "tap": tap[0], "ripple": ripple_size,
        "filter_cap": capacitors(devices, ["xcf"], "reference", "avss"),
        "decoupling": (len(decoupling), capacitors(devices, decoupling, "agnd", "avss")),
    }


# DIVIDER AND FILTER
def draw_resistors(top, plan):
    width, length = plan["divider"]
    divider, divider_dummies = series_strip(top, DIVIDER_X, STRIP_TOP, width, length, DIVIDER_SEGMENTS,
                                            SEGMENT_GAP, joined_low=False)
    width, length = plan["ripple"]
    ripple, ripple_dummies = series_strip(top, FILTER_X, STRIP_TOP, width, length, FILTER_SEGMENTS, SEGMENT_GAP)
    for low, high in divider_dummies + ripple_dummies:
        rect(top, "m1", low.x1, low.y1, low.x2, high.y2)

    # divided: the divider's top join over to the filter's first segment
    tap = plan["tap"]
    joint = Rect(divider[tap][1].x1, divider[tap][1].y1, divider[tap + 1][1].x2, divider[tap][1].y2)
    start = ripple[0][1]
    via(top, joint.cx, joint.cy, "m1", "m2")
    via(top, start.cx, joint.cy, "m1", "m2")
    rect(top, "m2", joint.cx, joint.cy - 0.2, start.cx, joint.cy + 0.2)

    # reference: the filter's last segment over to its line
    end = ripple[-1][1]
    via(top, end.cx, end.cy, "m1", "m2")
    rect(top, "m2", end.cx, end.cy - 0.2, REFERENCE_X, end.cy + 0.2)
    via(top, REFERENCE_X, end.cy, "m2", "m3")
    rect(top, "m3", REFERENCE_X - 0.25, REFERENCE_BUS, REFERENCE_X + 0.25, end.cy)

    # avdd: the divider's first segment, from a line on its left over the dummy's head
    first = divider[0][0]
    entry = first.y2 - 0.4
    via(top, first.cx, entry, "m1", "m2")
    rect(top, "m2", AVDD_X - 0.2, entry - 0.2, first.cx, entry + 0.2)
    rect(top, "m2", AVDD_X - 0.2, AVDD_BUS - 0.4, AVDD_X + 0.2, entry + 0.2)

    # avss: the divider's last segment and its dummies on a metal 3 strip over the heads,
    # through vias low on the heads, clear of the avdd entry
    feet = [divider[-1][0]] + [low for low, _ in divider_dummies]
    strip = rect(top, "m3", DIVIDER_X + 0.5, FILTER_CAP_Y + plan["filter_cap"],
                 feet[-1].x2 - 0.5, max(foot.y2 for foot in feet) + 0.3)
    for foot in feet:
        via(top, foot.cx, foot.y1 + 0.4, "m1", "m3")
    for low, _ in ripple_dummies:
        via(top, low.cx, low.cy, "m1", "m2")
    ripple_left, ripple_right = ripple_dummies[0][0], ripple_dummies[1][0]
    rect(top, "m2", ripple_left.cx - 0.2, ripple_left.cy - 0.2, ripple_right.cx + 0.2, ripple_left.cy + 0.2)
    rise = strip.cy
    rect(top, "m2", ripple_left.cx - 0.2, ripple_left.cy - 0.2, ripple_left.cx + 0.2, rise + 0.2)
    rect(top, "m2", strip.x2 - 0.6, rise - 0.2, ripple_left.cx + 0.2, rise + 0.2)
    via(top, strip.x2 - 0.4, rise, "m2", "m3")


def draw_filter_cap(top, side):
    plate, tab = mim_unit(top, FILTER_CAP_X, FILTER_CAP_Y, side, TAB)
    # top plate out to the reference line, bottom plate down into the avss bus
    rect(top, "m4", plate.x1, plate.y1, REFERENCE_X + 0.25, plate.y2)
    via(top, REFERENCE_X, plate.cy, "m3", "m4")
    rect(top, "m3", tab.x1, AVSS_BUS[0], tab.x2, tab.y2)
    return plate


# DECOUPLING
def draw_decoupling(top, count, side, x0):
    y = AGND_BUS[1] - 2.4
    pitch = side + DECOUPLING_GAP
    for index in range(count):
        mim_unit(top, x0 + index * pitch, y, side, TAB)
    end = x0 + (count - 1) * pitch + side
    # bottom plates joined into one metal 3 plate over the avss bus
    rect(top, "m3", x0 - 0.14, AVSS_BUS[0], end + 0.14, y + side + 0.14)
    return end


def trunk_junctions(buffer, column):
    """Heights of the via2 cuts on the buffer's agnd column, where its rows join it, from the bottom up."""
    layout = buffer.layout()
    cuts = db.Region(buffer.begin_shapes_rec(layout.layer(*LAYERS["via2"]))) & db.Region(column.grown(0, 500).box())
    heights = sorted({round((box.bottom + box.top) / 2000, 3) for box in (polygon.bbox() for polygon in cuts.each())})
    return heights


def draw_edge_pins(top, pins):
    """Ports at the lower edge: (metal, area) of each."""
    top_of_pin = EDGE + PIN_HEIGHT
    pin_y = top_of_pin - 0.25

    # avdd: from its bus, ibias: from its pin at the buffer, both on metal 2 to a metal 3 pin
    # The ibias via sits below the buffer, whose channel tracks pass under its pins.
    ibias = pins["ibias"]
    turn = ibias.y1 - 0.5
    rect(top, "m3", ibias.x1, turn - 0.25, ibias.x2, ibias.y2)
    via(top, ibias.cx, turn, "m2", "m3")
    drops = {"avdd": (AVDD_DROP, AVDD_BUS), "ibias": (ibias.cx, turn)}
    edge_pins = {}
    for net, (x, start) in drops.items():
        rect(top, "m2", x - 0.2, pin_y, x + 0.2, start)
        via(top, x, pin_y, "m2", "m3")
        width = SUPPLY_PIN if net == "avdd" else 0.5
        edge_pins[net] = ("m3", rect(top, "m3", x - width / 2, EDGE, x + width / 2, top_of_pin))

    # agnd and avss: stubs off their buses
    edge_pins["agnd"] = ("m4", rect(top, "m4", AGND_PIN[0], EDGE, AGND_PIN[1], AGND_BUS[1]))
    edge_pins["avss"] = ("m3", rect(top, "m3", AVSS_PIN[0], EDGE, AVSS_PIN[1], AVSS_BUS[0] + 1.0))
    return {net: (metal, Rect(area.x1, EDGE, area.x2, top_of_pin)) for net, (metal, area) in edge_pins.items()}


def build():
    plan = read_plan()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("agnd")

    buffer, buffer_pins = conveyor.draw(layout, NETLIST, "agnd", floorplan=BUFFER_FLOORPLAN,
                                        passives=COMPENSATION, ports=BUFFER_PINS, cell_name="agnd_buffer",
                                        wide=("avdd", "avss", "agnd"))
    top.insert(db.CellInstArray(buffer.cell_index(), db.Trans(db.Vector(int(BUFFER_X * 1000), 0))))
    pins = {net: area.moved(BUFFER_X, 0) for net, (_, area) in buffer_pins.items()}
    buffer_box = bounding(buffer).moved(BUFFER_X, 0)

    draw_resistors(top, plan)
    draw_filter_cap(top, plan["filter_cap"])
    count, side = plan["decoupling"]
    x0 = buffer_box.x2 + DECOUPLING_CLEARANCE
    end = draw_decoupling(top, count, side, x0)

    # agnd: the buffer's trunk down to the metal 4 bus over the decoupling
    agnd = pins["agnd"]
    rect(top, "m3", agnd.x1, AGND_BUS[0], agnd.x2, agnd.y2)
    via_stack(top, Rect(agnd.x1, AGND_BUS[0] + 0.5, agnd.x2, AGND_BUS[1] - 0.5), "m3", "m4")
    rect(top, "m4", agnd.x1, AGND_BUS[0], end, AGND_BUS[1])

    # The output rows' current runs down the trunk to the bus, so a metal 4 strap doubles it from the
    # top output row down; the input pair's gate above it stays a sense tap on the metal 3 alone.
    junctions = trunk_junctions(buffer, agnd.moved(-BUFFER_X, 0))
    if len(junctions) != TRUNK_JUNCTIONS:
        raise LayoutError(f"the buffer's agnd column has {len(junctions)} via2 junctions, the strap expects "
                          f"{TRUNK_JUNCTIONS} (two output rows and the input pair's gate)")
    strap_top = junctions[-2] + 0.3
    rect(top, "m4", agnd.cx - TRUNK_STRAP / 2, AGND_BUS[1] - 0.5, agnd.cx + TRUNK_STRAP / 2, strap_top)
    via_stack(top, Rect(agnd.x1, AGND_BUS[1], agnd.x2, strap_top - 0.1), "m3", "m4")

    # avss: the buffer's trunk down to the metal 3 bus, which runs from the filter capacitor to the decoupling
    avss = pins["avss"]
    rect(top, "m3", avss.x1, AVSS_BUS[0], avss.x2, avss.y2)
    rect(top, "m3", FILTER_CAP_X, AVSS_BUS[0], x0, AVSS_BUS[1])

    # avdd and reference: metal 2 buses from the trunk to the left
    for net, y, x in (("avdd", AVDD_BUS, AVDD_X), ("reference", REFERENCE_BUS, REFERENCE_X)):
        pin = pins[net]
        rect(top, "m3", pin.x1, y - 0.4, pin.x2, pin.y2)
        via(top, pin.cx, y, "m2", "m3")
        rect(top, "m2", x - 0.2, y - 0.4, pin.cx, y + 0.4)
    via(top, REFERENCE_X, REFERENCE_BUS, "m2", "m3")

    # EDGE PINS
    edge_pins = draw_edge_pins(top, pins)

    # labels: the ports at the edge, and the inner nets that the benches set or probe
    for net, (metal, area) in edge_pins.items():
        label(top, metal, area.cx, area.cy, net, area)
    for net, area in pins.items():
        if net not in edge_pins:
            label(top, "m3", area.cx, area.cy, net)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return top


if __name__ == "__main__":
    try:
        build()
    except LayoutError as error:
        sys.exit(f"agnd: {error}")
