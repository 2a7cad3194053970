from pathlib import Path

import klayout.db as db

from devices import Rect, fill, mim_unit, mos, rect, snap, tap, via, via_stack

PITCH = 20.8          # unit sites, both ways
TAB = 1.0             # bottom plate below each square, for its vias
BITS = 5

# BOTTOM PLATE TRACKS AND BUSES
# Top plates all sit on agnd, so the bank's own nets run on the bottom plates. The bank net is
# the integrator's node, or the far end of its lead resistor.
PLATE_NETS = ["agnd", "bank"] + [f"plate{bit}" for bit in range(BITS)]
TRACK_WIDTH = 0.8
BUS_NETS = ["bank", "agnd"] + [f"plate{bit}" for bit in range(BITS)] + ["hold"]
BUS_WIDTH = 0.8
BUS_PITCH = 1.6
BUS_TOP = -3.0        # centre of the first bus

SPINE_OFFSET = 19.55    # via4 kept off the via3 cuts of the top plates
SWITCH_TOP = -15.0

# LINE OFFSETS IN A BIT'S COLUMN
LOCAL_LINES = {"on": 4.5, "off": 5.7, "trim": 6.9, "avss": 8.1, "avdd": 9.3}
BUS_LINES = {"plate": 13.2, "hold": 14.8, "bank": 16.4}
LINE_WIDTH = 0.5


def read_netlist(path):
    """Instances of an integrator as name -> (nodes, parameters).

    Every element must be an instance: a bare capacitor or resistor (an estimated wire load)
    has nothing to be drawn, so it stops the script.
    """
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if not words[0].lower().startswith("x"):
            raise ValueError(f"{path}: {words[0]} is not an instance, and the layout draws none")
        nodes = [word for word in words[1:] if "=" not in word]
        params = {key: float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        devices[words[0].lower()] = (nodes, params)
    return devices


def unit_counts(devices):
    """Bank units by kind: "fixed" and "bit0" to "bit4"."""
    counts = {"fixed": sum(name.startswith("xcf") for name in devices)}
    for bit in range(BITS):
        counts[f"bit{bit}"] = sum(name.startswith(f"xcb{bit}_") for name in devices)
    return counts


def sizes(devices, sites):
    """Sizes the bank takes from the netlist, checked against the array's plan."""
    units = [name for name in devices if name.startswith(("xcf", "xcb"))]
    sides = {(devices[name][1]["w"], devices[name][1]["l"]) for name in units}
    if len(sides) != 1:
        raise ValueError(f"bank units differ in size: {sides}")
    planned = {kind: list(sites.values()).count(kind) for kind in set(sites.values())}
    counts = unit_counts(devices)
    if any(planned.get(kind, 0) != count for kind, count in counts.items()):
        raise ValueError(f"the array holds {planned}, the netlist {counts}")
    bits = {}
    for bit in range(BITS):
        pairs = {}
        for role, names in (("switch", (f"xon{bit}", f"xhold{bit}")),
                            ("inverter_n", (f"xinvn{bit}a", f"xinvn{bit}b")),
                            ("inverter_p", (f"xinvp{bit}a", f"xinvp{bit}b"))):
            found = {(devices[name][1]["w"], devices[name][1]["l"], devices[name][1].get("m", 1)) for name in names}
            for name in names:
                if devices[name][1].get("mult", 1) != devices[name][1].get("m", 1):
                    raise ValueError(f"{name}: m and mult must both be the finger count")
            if len(found) != 1:
                raise ValueError(f"{' and '.join(names)} share a diffusion but differ in size")
            pairs[role] = found.pop()
        bits[bit] = pairs
    return sides.pop()[0], bits


def track_x(net):
    return 1.5 + 1.6 * PLATE_NETS.index(net)


def bus_y(net):
    return BUS_TOP - BUS_PITCH * BUS_NETS.index(net)


# ARRAY PLAN
def centred_map(rows, columns, counts):
    """Kind of every inner site of a rows x columns array, each kind centred on the array.

    Sites come in groups of four mirrored about both axes, ordered from the centre out. A kind
    of 4n + 2 units takes one diagonal of a split group at the centre, the other diagonal going
    to the next such kind or to a dummy pair. The remaining dummies take the outermost groups,
    and the kinds share out the rest in proportion at every distance from the centre.
    """
    if rows % 2 or columns % 2:
        raise ValueError(f"a {rows} x {columns} array has no four-fold groups")
    if any(count % 2 for count in counts.values()):
        raise ValueError(f"every kind needs an even count for a common centroid: {counts}")
    half_rows, half_columns = rows // 2, columns // 2
    groups = sorted(((r, c) for r in range(half_rows) for c in range(half_columns)),
                    key=lambda site: ((site[0] + 0.5) ** 2 + (site[1] + 0.5) ** 2, site))

    def members(r, c):
        up, down = half_rows + r, half_rows - 1 - r
        right, left = half_columns + c, half_columns - 1 - c
        return (up, right), (down, left), (up, left), (down, right)

    inner = {}
    pairs = [kind for kind, count in counts.items() if count % 4]
    if len(pairs) % 2:
        pairs.append("dummy")
    for first, second in zip(pairs[::2], pairs[1::2]):
        one, two, three, four = members(*groups.pop(0))
        inner[one] = inner[two] = first
        inner[three] = inner[four] = second
    quads = {kind: count // 4 for kind, count in counts.items()}
    spare = len(groups) - sum(quads.values())
    if spare < 0:
        raise ValueError(f"{rows} x {columns} sites cannot hold {counts}")
    for site in groups[len(groups) - spare:]:
        for member in members(*site):
            inner[member] = "dummy"
    groups = groups[:len(groups) - spare]

    # every kind takes its share of each ring of groups, so all kinds spread from the centre out
    given = dict.fromkeys(quads, 0)
    total = len(groups)
    for step, site in enumerate(groups):
        kind = max(quads, key=lambda name: (quads[name] * (step + 1) / total - given[name], quads[name]))
        given[kind] += 1
        for member in members(*site):
            inner[member] = kind

    for kind in counts:
        sites = [site for site, name in inner.items() if name == kind]
        centre = (sum(i for i, _ in sites) / len(sites), sum(j for _, j in sites) / len(sites))
        if abs(centre[0] - (rows - 1) / 2) > 1e-9 or abs(centre[1] - (columns - 1) / 2) > 1e-9:
            raise RuntimeError(f"{kind} is centred at {centre}, off the array's centre")
    return inner


def with_ring(inner):
    """Sites of the whole array: the inner plan in a ring of dummies."""
    rows = max(i for i, _ in inner) + 1
    columns = max(j for _, j in inner) + 1
    sites = {}
    for i in range(rows + 2):
        for j in range(columns + 2):
            ring = i in (0, rows + 1) or j in (0, columns + 1)
            sites[(i, j)] = "dummy" if ring else inner[(i - 1, j - 1)]
    return sites


def spine_columns(columns):
    """Two metal 5 spines, mirrored, in the gaps right of these columns."""
    quarter = columns // 4
    return quarter, columns - 2 - quarter


def bottom_net(kind):
    if kind.startswith("bit"):
        return f"plate{kind[3:]}"
    return "bank" if kind == "fixed" else "agnd"


def unit_cell(layout, name, side):
    cell = layout.create_cell(f"{name}_mim_unit")
    mim_unit(cell, 0, 0, side, TAB)
    return cell


# ARRAY
def draw_array(cell, sites, unit, side, spines):
    top_rows = {}
    columns = {}
    for (i, j), kind in sites.items():
        x, y = j * PITCH, i * PITCH
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(round(x * 1000), round(y * 1000)))))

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
    spine_x = [j * PITCH + SPINE_OFFSET for j in spines]
    for i, row in top_rows.items():
        row = sorted(row)
        pieces, start = [], row[0]
        for previous, current in zip(row, row[1:] + [None]):
            if current != previous + 1:
                pieces.append((start, previous))
                start = current
        y = i * PITCH
        last_column = max(j for _, j in sites)
        for first, last in pieces:
            # A piece between the spines runs on over the dummies beside it, toward the nearer
            # spine: a dummy's plates are on agnd too, so the strip joins nothing new.
            while not [sx for sx in spine_x if first * PITCH + 1.2 < sx < last * PITCH + side - 1.2]:
                centre = (first * PITCH + last * PITCH + side) / 2
                if min(spine_x, key=lambda sx: abs(sx - centre)) > centre:
                    last += 1
                    beside = last
                else:
                    first -= 1
                    beside = first
                if not 0 <= beside <= last_column or sites[(i, beside)] != "dummy":
                    raise RuntimeError(f"top plate row {i} reaches no spine over its dummies")
            strip = rect(cell, "m4", first * PITCH + 0.4, y + 0.4, last * PITCH + side - 0.4, y + 2.4)
            reached = [sx for sx in spine_x if strip.x1 + 0.8 < sx < strip.x2 - 0.8]
            for sx in reached:
                via(cell, sx, y + 1.4, "m4", "m5")
    top = max(top_rows) * PITCH + 2.4
    for sx in spine_x:
        rect(cell, "m5", sx - 0.8, bus_y("agnd") - 0.8, sx + 0.8, top)
        via(cell, sx, bus_y("agnd"), "m1", "m5")
    return spine_x


def draw_buses(cell, ends, width):
    buses = {}
    for net in BUS_NETS:
        y = bus_y(net)
        end = ends.get(net, width)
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
    w, l, fingers = size["switch"]
    fingers = int(fingers)
    # bank, plate, hold, plate, bank, ...: each on finger next to bank, each hold finger next to hold
    sd = [plate if k % 2 else ("bank", "hold")[k // 2 % 2] for k in range(2 * fingers + 1)]
    gates = [on if "bank" in sd[k:k + 2] else off for k in range(2 * fingers)]
    switch = mos(cell, "n", dx, SWITCH_TOP - 2.1 - w, w, l, sd, gates, hvi=False)
    if size["inverter_n"][2] != 1 or size["inverter_p"][2] != 1:
        raise ValueError(f"bit {bit}: each driver is drawn as one finger")
    w, l, _ = size["inverter_n"]
    inv_n = mos(cell, "n", dx, SWITCH_TOP - 10.1 - w, w, l, [off, "avss", on], [trim, off], hvi=False)
    w, l, _ = size["inverter_p"]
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
    for net, name in ((plate, "plate"), ("hold", "hold"), ("bank", "bank")):
        x = bx + BUS_LINES[name]
        y = drop(cell, switch.rails[net][0], x)
        target = bus_y(net)
        line(cell, x, y - 0.2, target + 0.25)
        via(cell, x, target, "m1", "m3")
    return switch, inv_n, inv_p, trim_pin


def draw_switches(cell, bits, columns):
    left = columns[0] * PITCH - 1.0
    right = columns[-1] * PITCH + PITCH - 1.0
    avss_strip = Rect(left, SWITCH_TOP - 14.5, right, SWITCH_TOP - 14.09)
    avdd_strip = Rect(left, SWITCH_TOP - 23.3, right, SWITCH_TOP - 22.89)
    tap(cell, "p", avss_strip, hvi=False)
    tap(cell, "n", avdd_strip, nwell=False, hvi=False)
    fill(cell, "nwell", Rect(left - 0.33, avdd_strip.y1 - 0.33, right + 0.33, SWITCH_TOP - 18.1 + 0.33))
    fill(cell, "hvi", Rect(left - 1.0, avdd_strip.y1 - 1.0, right + 1.0, SWITCH_TOP + 0.5))
    trims = {}
    for bit, column in enumerate(columns):
        *_, trim_pin = draw_bit(cell, bit, bits[bit], column * PITCH, avss_strip.cy, avdd_strip.cy)
        trims[f"trim{bit}"] = trim_pin
    return avss_strip, avdd_strip, trims


def draw_bank(layout, name, netlist, inner, bit_columns, ends=None):
    """Draws the bank into its own cell and returns the cell and its pins (metal, Rect).

    inner is the kind of every site inside the dummy ring, bit_columns the array column
    above each bit's switches, and ends how far right the bank and agnd buses run, to meet
    the conveyor or the lead resistor.
    """
    if len(bit_columns) != BITS or list(bit_columns) != sorted(set(bit_columns)):
        raise ValueError(f"the bits need {BITS} columns in order, not {bit_columns}")
    cell = layout.create_cell(f"{name}_bank")
    sites = with_ring(inner)
    columns = max(j for _, j in sites) + 1
    side, bits = sizes(read_netlist(netlist), sites)
    unit = unit_cell(layout, name, side)
    draw_array(cell, sites, unit, side, spine_columns(columns))
    buses = draw_buses(cell, ends or {}, columns * PITCH)
    avss_strip, avdd_strip, trims = draw_switches(cell, bits, bit_columns)
    pins = {
        "bank": ("m1", buses["bank"]),
        "agnd": ("m1", buses["agnd"]),
        "hold": ("m1", buses["hold"]),
        "avss": ("m1", avss_strip),
        "avdd": ("m1", avdd_strip),
    }
    pins.update({name: ("m3", area) for name, area in trims.items()})
    return cell, pins
