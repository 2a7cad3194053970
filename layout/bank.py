from pathlib import Path

import klayout.db as db

from devices import Rect, fill, mim_unit, mos, rect, tap, via, via_stack

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "integrator_1.spice"

PITCH = 20.8          # unit sites, both ways
TAB = 1.0             # bottom plate below each square, for its vias
SITES = 10
BITS = 5

# BOTTOM PLATE TRACKS AND BUSES
# Top plates all sit on agnd, so the bank's own nets run on the bottom plates.
PLATE_NETS = ["agnd", "in"] + [f"plate{bit}" for bit in range(BITS)]
TRACK_WIDTH = 0.8
BUS_NETS = ["in", "agnd"] + [f"plate{bit}" for bit in range(BITS)] + ["hold"]
BUS_WIDTH = 0.8
BUS_PITCH = 1.6
BUS_TOP = -3.0        # centre of the first bus

SPINE_COLUMNS = (2, 6)   # metal 5 spines in the gaps right of these columns
SPINE_OFFSET = 19.55    # via4 kept off the via3 cuts of the top plates
BIT_COLUMNS = (1, 3, 4, 5, 7)
SWITCH_TOP = -15.0

# LINE OFFSETS IN A BIT'S COLUMN
LOCAL_LINES = {"on": 4.5, "off": 5.7, "trim": 6.9, "avss": 8.1, "avdd": 9.3}
BUS_LINES = {"plate": 13.2, "hold": 14.8, "in": 16.4}
LINE_WIDTH = 0.5


def read_netlist(path=NETLIST):
    """Instances of integrator_1 as name -> (nodes, parameters)."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = {key: float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        devices[words[0].lower()] = (nodes, params)
    return devices


def sizes(devices, sites):
    """Sizes the bank takes from the netlist, checked against the array's plan."""
    units = [name for name in devices if name.startswith(("xcf", "xcb"))]
    sides = {(devices[name][1]["w"], devices[name][1]["l"]) for name in units}
    if len(sides) != 1:
        raise ValueError(f"bank units differ in size: {sides}")
    planned = {kind: list(sites.values()).count(kind) for kind in set(sites.values())}
    counts = {"fixed": sum(name.startswith("xcf") for name in units)}
    for bit in range(BITS):
        counts[f"bit{bit}"] = sum(name.startswith(f"xcb{bit}_") for name in units)
    if any(planned.get(kind, 0) != count for kind, count in counts.items()):
        raise ValueError(f"the array holds {planned}, the netlist {counts}")
    bits = {}
    for bit in range(BITS):
        pairs = {}
        for role, names in (("switch", (f"xon{bit}", f"xhold{bit}")),
                            ("inverter_n", (f"xinvn{bit}a", f"xinvn{bit}b")),
                            ("inverter_p", (f"xinvp{bit}a", f"xinvp{bit}b"))):
            found = {(devices[name][1]["w"], devices[name][1]["l"]) for name in names}
            if len(found) != 1:
                raise ValueError(f"{' and '.join(names)} share a diffusion but differ in size")
            pairs[role] = found.pop()
        bits[bit] = pairs
    return sides.pop()[0], bits


def track_x(net):
    return 1.5 + 1.6 * PLATE_NETS.index(net)


def bus_y(net):
    return BUS_TOP - BUS_PITCH * BUS_NETS.index(net)


def unit_map():
    """Net of every site of the 10 x 10 array: "dummy", "fixed" or "bitN".

    The inner 8 x 8 is built from quads that are mirrored about both axes,
    so every bit from 2 up has its centroid in the middle. Bit 1 is a pair
    through the centre and bit 0 sits in the centre quad with three dummies.
    """
    quads = [
        ["fixed", "bit4", "fixed", "bit3"],
        ["bit4", "fixed", "bit2", "fixed"],
        ["fixed", "bit3", "fixed", "bit4"],
        [None, "fixed", "bit4", None],
    ]
    inner = {}
    for r in range(4):
        for c in range(4):
            kind = quads[r][c]
            if kind is None:
                continue
            for rr, cc in ((r, c), (7 - r, 7 - c), (r, 7 - c), (7 - r, c)):
                inner[(rr, cc)] = kind
    # split quad: bit 1 on one diagonal, a dummy pair on the other
    inner[(3, 0)] = inner[(4, 7)] = "bit1"
    inner[(3, 7)] = inner[(4, 0)] = "dummy"
    # centre quad
    inner[(3, 3)] = "bit0"
    inner[(3, 4)] = inner[(4, 3)] = inner[(4, 4)] = "dummy"
    sites = {}
    for i in range(SITES):
        for j in range(SITES):
            ring = i in (0, SITES - 1) or j in (0, SITES - 1)
            sites[(i, j)] = "dummy" if ring else inner[(i - 1, j - 1)]
    return sites


def bottom_net(kind):
    if kind.startswith("bit"):
        return f"plate{kind[3:]}"
    return "in" if kind == "fixed" else "agnd"


def unit_cell(layout, side):
    cell = layout.create_cell("integrator_1_mim_unit")
    mim_unit(cell, 0, 0, side, TAB)
    return cell


# ARRAY
def draw_array(cell, sites, unit, side):
    top_rows = {}
    columns = {}
    for (i, j), kind in sites.items():
        x, y = j * PITCH, i * PITCH
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(int(x * 1000), int(y * 1000)))))

        # bottom plate down to its track
        net = bottom_net(kind)
        tx = x + track_x(net)
        via_stack(cell, Rect(tx - TRACK_WIDTH / 2, y - 0.95, tx + TRACK_WIDTH / 2, y - 0.35), "m2", "m3")
        columns.setdefault((j, net), []).append(y)

        # a dummy's top plate joins its own bottom plate
        if kind == "dummy":
            via_stack(cell, Rect(x + 14.6, y - 0.95, x + 15.4, y - 0.15), "m3", "m4")
            rect(cell, "m4", x + 14.6, y - 0.95, x + 15.4, y + 1.0)
        else:
            top_rows.setdefault(i, []).append(j)

    # vertical tracks down to the buses
    for (j, net), heights in columns.items():
        tx = j * PITCH + track_x(net)
        low = bus_y(net)
        rect(cell, "m2", tx - TRACK_WIDTH / 2, low - BUS_WIDTH / 2, tx + TRACK_WIDTH / 2, max(heights) - 0.35)
        via_stack(cell, Rect(tx - TRACK_WIDTH / 2, low - BUS_WIDTH / 2, tx + TRACK_WIDTH / 2, low + BUS_WIDTH / 2),
                  "m1", "m2")

    # top plate rows on agnd, split where a dummy sits, each piece on a spine
    spine_x = [j * PITCH + SPINE_OFFSET for j in SPINE_COLUMNS]
    for i, row in top_rows.items():
        row = sorted(row)
        pieces, start = [], row[0]
        for previous, current in zip(row, row[1:] + [None]):
            if current != previous + 1:
                pieces.append((start, previous))
                start = current
        y = i * PITCH
        for first, last in pieces:
            strip = rect(cell, "m4", first * PITCH + 0.4, y + 0.4, last * PITCH + side - 0.4, y + 2.4)
            reached = [sx for sx in spine_x if strip.x1 + 0.8 < sx < strip.x2 - 0.8]
            if not reached:
                raise RuntimeError(f"top plate row {i} columns {first}-{last} reaches no spine")
            for sx in reached:
                via(cell, sx, y + 1.4, "m4", "m5")
    top = max(top_rows) * PITCH + 2.4
    for sx in spine_x:
        rect(cell, "m5", sx - 0.8, bus_y("agnd") - 0.8, sx + 0.8, top)
        via(cell, sx, bus_y("agnd"), "m1", "m5")
    return spine_x


def draw_buses(cell, ends):
    buses = {}
    for net in BUS_NETS:
        y = bus_y(net)
        end = ends.get(net, SITES * PITCH)
        buses[net] = rect(cell, "m1", -1.0, y - BUS_WIDTH / 2, end, y + BUS_WIDTH / 2)
    return buses


# SWITCHES AND DRIVERS
def line(cell, x, y1, y2):
    return rect(cell, "m3", x - LINE_WIDTH / 2, min(y1, y2), x + LINE_WIDTH / 2, max(y1, y2))


def drop(cell, rail, x):
    """Extends a metal 2 rail sideways to a line and puts a via2 on it."""
    rect(cell, "m2", min(rail.x1, x - LINE_WIDTH / 2), rail.y1, max(rail.x2, x + LINE_WIDTH / 2), rail.y2)
    via_stack(cell, Rect(x - LINE_WIDTH / 2, rail.y1, x + LINE_WIDTH / 2, rail.y2), "m2", "m3")
    return rail.cy


def draw_bit(cell, bit, size, bx, avss_y, avdd_y):
    dx = bx + 1.0
    plate, on, off, trim = f"plate{bit}", f"on{bit}", f"off{bit}", f"trim{bit}"

    # each row's top rail sits at a fixed height, so the rows never meet
    w, l = size["switch"]
    switch = mos(cell, "n", dx, SWITCH_TOP - 2.1 - w, w, l, ["in", plate, "hold"], [on, off], hvi=False)
    w, l = size["inverter_n"]
    inv_n = mos(cell, "n", dx, SWITCH_TOP - 10.1 - w, w, l, [off, "avss", on], [trim, off], hvi=False)
    w, l = size["inverter_p"]
    inv_p = mos(cell, "p", dx, SWITCH_TOP - 18.1 - w, w, l, [off, "avdd", on], [trim, off], hvi=False)

    # local lines
    spans = {}
    for device, names in ((switch, {on: "on", off: "off"}),
                          (inv_n, {off: "off", "avss": "avss", on: "on", trim: "trim"}),
                          (inv_p, {off: "off", "avdd": "avdd", on: "on", trim: "trim"})):
        for net, name in names.items():
            x = bx + LOCAL_LINES[name]
            for rail in device.rails[net]:
                spans.setdefault(name, []).append(drop(cell, rail, x))
    spans["avss"].append(avss_y)
    spans["avdd"].append(avdd_y)
    bottom = avdd_y - 2.0
    spans["trim"].append(bottom)
    lines = {}
    for name, heights in spans.items():
        x = bx + LOCAL_LINES[name]
        lines[name] = line(cell, x, min(heights) - 0.2, max(heights) + 0.2)
    via(cell, bx + LOCAL_LINES["avss"], avss_y, "m1", "m3")
    via(cell, bx + LOCAL_LINES["avdd"], avdd_y, "m1", "m3")
    trim_pin = rect(cell, "m3", lines["trim"].x1, bottom - 0.5, lines["trim"].x2, bottom + 0.5)

    # switch terminals up to the buses
    for net, name in ((plate, "plate"), ("hold", "hold"), ("in", "in")):
        x = bx + BUS_LINES[name]
        y = drop(cell, switch.rails[net][0], x)
        target = bus_y(net)
        line(cell, x, y - 0.2, target + 0.25)
        via(cell, x, target, "m1", "m3")
    return switch, inv_n, inv_p, trim_pin


def draw_switches(cell, bits):
    left = BIT_COLUMNS[0] * PITCH - 1.0
    right = BIT_COLUMNS[-1] * PITCH + PITCH - 1.0
    avss_strip = Rect(left, SWITCH_TOP - 14.5, right, SWITCH_TOP - 14.09)
    avdd_strip = Rect(left, SWITCH_TOP - 23.3, right, SWITCH_TOP - 22.89)
    tap(cell, "p", avss_strip, hvi=False)
    tap(cell, "n", avdd_strip, nwell=False, hvi=False)
    fill(cell, "nwell", Rect(left - 0.33, avdd_strip.y1 - 0.33, right + 0.33, SWITCH_TOP - 18.1 + 0.33))
    fill(cell, "hvi", Rect(left - 1.0, avdd_strip.y1 - 1.0, right + 1.0, SWITCH_TOP + 0.5))
    trims = {}
    for bit, column in enumerate(BIT_COLUMNS):
        *_, trim_pin = draw_bit(cell, bit, bits[bit], column * PITCH, avss_strip.cy, avdd_strip.cy)
        trims[f"trim{bit}"] = trim_pin
    return avss_strip, avdd_strip, trims


def draw_bank(layout, ends=None):
    """Draws the bank into its own cell and returns the cell and its pins (metal, Rect).

    ends gives how far right the in and agnd buses run, to meet the conveyor.
    """
    cell = layout.create_cell("integrator_1_bank")
    sites = unit_map()
    side, bits = sizes(read_netlist(), sites)
    unit = unit_cell(layout, side)
    draw_array(cell, sites, unit, side)
    buses = draw_buses(cell, ends or {})
    avss_strip, avdd_strip, trims = draw_switches(cell, bits)
    pins = {
        "in": ("m1", buses["in"]),
        "agnd": ("m1", buses["agnd"]),
        "hold": ("m1", buses["hold"]),
        "avss": ("m1", avss_strip),
        "avdd": ("m1", avdd_strip),
    }
    pins.update({name: ("m3", area) for name, area in trims.items()})
    return cell, pins
