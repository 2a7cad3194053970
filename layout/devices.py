import math
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "via4": (71, 44),
    "m5": (72, 20),
    "hvi": (75, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# CUTS: layer, size, space, enclosure below, enclosure above
# Every enclosure is the larger one-direction value, kept on all four sides.
CUTS = {
    ("diff", "li"): ("licon", 0.17, 0.17, 0.06, 0.08),
    ("tap", "li"): ("licon", 0.17, 0.17, 0.12, 0.08),
    ("poly", "li"): ("licon", 0.17, 0.17, 0.08, 0.08),
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.085),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("m4", "m5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def series_resistor(path, name):
    """Segments of a resistor cell made of equal res_high_po strips in series: (count, w, l of one)."""
    ports, segments, inside = None, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1:2] == [name]:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            if len(words) != 7 or words[4] != "sky130_fd_pr__res_high_po":
                raise ValueError(f"{name}: not a res_high_po segment: {line}")
            sizes = dict(word.split("=", 1) for word in words[5:])
            segments.append((words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    if ports is None or len(ports) != 3:
        raise ValueError(f"{path} has no subcircuit {name} with ports a b body")
    node = ports[0]
    for first, second, body, _, _ in segments:
        if first != node or body != ports[2]:
            raise ValueError(f"{name}: the segments do not run in series from {ports[0]} on {ports[2]}")
        node = second
    if node != ports[1] or not segments:
        raise ValueError(f"{name}: the chain of segments does not end at {ports[1]}")
    sizes = {(w, l) for _, _, _, w, l in segments}
    if len(sizes) != 1:
        raise ValueError(f"{name}: segments differ in size: {sorted(sizes)}")
    w, l = sizes.pop()
    return len(segments), w, l


def dbu(value):
    return int(round(value / GRID)) * 5


class Rect:
    """An axis-aligned box in um."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    def __repr__(self):
        return f"Rect({self.x1}, {self.y1}, {self.x2}, {self.y2})"

    @property
    def width(self):
        return round(self.x2 - self.x1, 3)

    @property
    def height(self):
        return round(self.y2 - self.y1, 3)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def box(self):
        return db.Box(dbu(self.x1), dbu(self.y1), dbu(self.x2), dbu(self.y2))


def layer_index(cell, name):
    layout = cell.layout()
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, layer, x1, y1, x2, y2):
    """Draws a box and returns it."""
    shape = Rect(x1, y1, x2, y2)
    if shape.width > 0 and shape.height > 0:
        cell.shapes(layer_index(cell, layer)).insert(shape.box())
    return shape


def fill(cell, layer, area):
    return rect(cell, layer, area.x1, area.y1, area.x2, area.y2)


def label(cell, metal, x, y, text, area=None):
    """Writes a port label on a metal, with a pin box when an area is given."""
    layout = cell.layout()
    text_layer = layout.layer(*LABELS[metal])
    cell.shapes(text_layer).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))
    if area is not None:
        cell.shapes(layout.layer(*PINS[metal])).insert(area.box())


def bounding(cell):
    box = cell.bbox()
    return Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


# CONTACTS AND VIAS
def cut_array(cell, layer, area, size, space, margin):
    """Fills an area with as many cuts as fit inside the margin, centred."""
    inner = area.grown(-margin)
    if inner.width < size - 1e-6 or inner.height < size - 1e-6:
        raise ValueError(f"{layer} does not fit in {area} with margin {margin}")
    columns = int(math.floor((inner.width + space) / (size + space) + 1e-6))
    rows = int(math.floor((inner.height + space) / (size + space) + 1e-6))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = snap(inner.cx - span_x / 2)
    y0 = snap(inner.cy - span_y / 2)
    cuts = []
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            cuts.append(rect(cell, layer, x, y, x + size, y + size))
    return cuts


def via_stack(cell, area, bottom, top):
    """Contacts and metal from one layer up to another over the same area.

    bottom is diff, tap, poly or a metal; top is a metal above it. The bottom
    layer itself is not drawn. Every metal in between covers the whole area.
    """
    levels = ["li", "m1", "m2", "m3", "m4", "m5"]
    first = "li" if bottom in ("diff", "tap", "poly") else bottom
    chain = [bottom] + levels[levels.index(first) + (0 if first != bottom else 1):levels.index(top) + 1]
    for lower, upper in zip(chain, chain[1:]):
        layer, size, space, below, above = CUTS[(lower, upper)]
        cut_array(cell, layer, area, size, space, max(below, above))
    for metal in chain:
        if metal in METALS:
            fill(cell, metal, area)
    return area


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack of the smallest legal area around a point."""
    levels = ["li", "m1", "m2", "m3", "m4", "m5"]
    first = "li" if bottom in ("diff", "tap", "poly") else bottom
    chain = [bottom] + levels[levels.index(first) + (0 if first != bottom else 1):levels.index(top) + 1]
    half_x = half_y = 0.0
    for lower, upper in zip(chain, chain[1:]):
        _, size, space, below, above = CUTS[(lower, upper)]
        margin = max(below, above)
        half_x = max(half_x, (columns * size + (columns - 1) * space) / 2 + margin)
        half_y = max(half_y, (rows * size + (rows - 1) * space) / 2 + margin)
    area = Rect(x - half_x, y - half_y, x + half_x, y + half_y)
    if "m3" in chain or "m4" in chain:
        side = max(area.width, area.height, 0.5)
        area = Rect(x - max(half_x, side / 2), y - max(half_y, side / 2),
                    x + max(half_x, side / 2), y + max(half_y, side / 2))
    elif "m1" in chain or "m2" in chain:
        if area.width * area.height < 0.09:
            area = area.grown(0, (0.09 / area.width - area.height) / 2 + 0.005)
    return via_stack(cell, area, bottom, top)


# MOS TRANSISTORS
class Mos:
    """Where a drawn transistor row keeps its parts."""

    def __init__(self):
        self.diff = None
        self.rails = {}      # net -> list of m2 rails
        self.columns = {}    # net -> list of m1 columns (source and drain) or gate pads
        self.area = None     # everything drawn, wells and implants included

    def rail(self, net):
        return self.rails[net][0]


SD_LENGTH = 0.31     # diffusion between two gates, and at both ends
RAIL_WIDTH = 0.4
RAIL_PITCH = 0.7
COLUMN_WIDTH = 0.32


def mos(cell, kind, x, y, w, l, sd, gates, nwell=True, hvi=True):
    """A g5v0d10v5 row with vertical gates, its lower left diffusion corner at (x, y).

    kind is "n" or "p". sd names the net of every source/drain column from left
    to right (one more than gates), and gates the net of every finger. Each
    column runs in metal 1 down to a metal 2 rail of its net below the row, and
    each gate up to a metal 2 rail of its net above the row. Rails of the
    source/drain nets are stacked downwards in order of first use, gate rails
    upwards. The body is not drawn: an n row sits on the substrate or an
    isolated p-well, a p row gets its n-well (nwell=True) but no tap.
    """
    if len(sd) != len(gates) + 1:
        raise ValueError("sd needs one net more than gates")
    if w < 0.42 or l < 0.5:
        raise ValueError("g5v0d10v5 needs w >= 0.42 and l >= 0.5")
    device = Mos()
    fingers = len(gates)
    pitch = l + SD_LENGTH
    length = fingers * pitch + SD_LENGTH
    device.diff = rect(cell, "diff", x, y, x + length, y + w)

    sd_nets = list(dict.fromkeys(sd))
    gate_nets = list(dict.fromkeys(gates))
    rail_x1 = x - 0.1
    rail_x2 = x + length + 0.1
    low = y - 0.55
    for index, net in enumerate(sd_nets):
        top = low - index * RAIL_PITCH
        device.rails.setdefault(net, []).append(rect(cell, "m2", rail_x1, top - RAIL_WIDTH, rail_x2, top))
    high = y + w + 1.0
    for index, net in enumerate(gate_nets):
        bottom = high + index * RAIL_PITCH
        device.rails.setdefault(net, []).append(rect(cell, "m2", rail_x1, bottom, rail_x2, bottom + RAIL_WIDTH))

    # source and drain columns
    contacts = max(1, int(math.floor((w - 0.12 - 0.17) / 0.34 + 1e-6)) + 1)
    span = contacts * 0.17 + (contacts - 1) * 0.17
    cy0 = snap(y + w / 2 - span / 2)
    for index, net in enumerate(sd):
        cx = x + SD_LENGTH / 2 + index * pitch
        lx = snap(cx - 0.085)
        for j in range(contacts):
            rect(cell, "licon", lx, cy0 + j * 0.34, lx + 0.17, cy0 + j * 0.34 + 0.17)
        li = rect(cell, "li", lx - 0.08, cy0 - 0.08, lx + 0.17 + 0.08, cy0 + span + 0.08)
        cut_array(cell, "mcon", Rect(li.x1, li.y1, li.x2, li.y2), 0.17, 0.19, 0.06)
        rail = device.rails[net][0]
        column = rect(cell, "m1", cx - COLUMN_WIDTH / 2, rail.y1, cx + COLUMN_WIDTH / 2, max(li.y2, li.y1 + 0.35))
        cut_array(cell, "via1", Rect(column.x1, rail.y1, column.x2, rail.y2), 0.15, 0.17, 0.085)
        device.columns.setdefault(net, []).append(column)

    # gates with a contact head each
    pad_y1 = y + w + 0.22
    pad_y2 = pad_y1 + 0.33
    for index, net in enumerate(gates):
        gx = x + SD_LENGTH + index * pitch
        pad_x1 = gx + l / 2 - max(l, 0.33) / 2
        pad_x2 = pad_x1 + max(l, 0.33)
        rect(cell, "poly", gx, y - 0.15, gx + l, pad_y1)
        rect(cell, "poly", pad_x1, pad_y1, pad_x2, pad_y2)
        cx = gx + l / 2
        licon = rect(cell, "licon", cx - 0.085, pad_y1 + 0.08, cx + 0.085, pad_y1 + 0.25)
        rect(cell, "li", licon.x1 - 0.08, licon.y1 - 0.08, licon.x2 + 0.08, licon.y2 + 0.08)
        rect(cell, "mcon", licon.x1, licon.y1, licon.x2, licon.y2)
        rail = next(r for r in device.rails[net] if r.y1 > y)
        column = rect(cell, "m1", cx - COLUMN_WIDTH / 2, licon.y1 - 0.06, cx + COLUMN_WIDTH / 2, rail.y2)
        cut_array(cell, "via1", Rect(column.x1, rail.y1, column.x2, rail.y2), 0.15, 0.17, 0.085)
        device.columns.setdefault(net, []).append(column)
    rect(cell, "npc", x + SD_LENGTH - 0.1, pad_y1 - 0.02, x + length - SD_LENGTH + 0.1, pad_y2 + 0.1)

    # implants and wells
    outline = Rect(x, y, x + length, y + w)
    if kind == "n":
        fill(cell, "nsdm", outline.grown(0.125))
        hvntm = outline.grown(0.185)
        if hvntm.height < 0.7:
            hvntm = hvntm.grown(0, (0.7 - hvntm.height) / 2)
        fill(cell, "hvntm", hvntm)
        well = outline
    else:
        fill(cell, "psdm", outline.grown(0.125))
        well = outline.grown(0.33)
        if nwell:
            fill(cell, "nwell", well)
    marker = well.grown(0.2).union(Rect(x - 0.2, y - 0.4, x + length + 0.2, pad_y2 + 0.3))
    if hvi:
        fill(cell, "hvi", marker)
    rails = [r for group in device.rails.values() for r in group]
    device.area = marker.union(Rect(rail_x1, min(r.y1 for r in rails), rail_x2, max(r.y2 for r in rails)))
    return device


# TAPS AND WELLS
def tap(cell, kind, area, top="m1", nwell=True, hvi=True):
    """A substrate tap (kind "p") or an n-well tap (kind "n") contacted up to a metal.

    area is the tap diffusion, at least 0.41 um on each side. An n tap gets
    its n-well with 0.33 um of enclosure unless nwell is False.
    """
    fill(cell, "tap", area)
    fill(cell, "psdm" if kind == "p" else "nsdm", area.grown(0.125))
    via_stack(cell, area, "tap", top)
    marker = area.grown(0.33 if kind == "n" else 0.2)
    if kind == "n" and nwell:
        fill(cell, "nwell", area.grown(0.33))
    if hvi:
        fill(cell, "hvi", marker.grown(0.2) if kind == "n" else marker)
    return area


def tap_ring(cell, kind, inner, width=0.41, top="m1", nwell=True, hvi=True):
    """A closed ring of tap around an inner box, made of four tap bars."""
    outer = inner.grown(width)
    bars = [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
    for index, bar in enumerate(bars):
        if index < 2:
            tap(cell, kind, bar, top, nwell, hvi)
        else:
            # side bars butt the top and bottom ones, so their contacts stop short of the corners
            fill(cell, "tap", bar)
            fill(cell, "psdm" if kind == "p" else "nsdm", bar.grown(0.125))
            contacted = Rect(bar.x1, bar.y1 + 0.2, bar.x2, bar.y2 - 0.2)
            via_stack(cell, contacted, "tap", top)
            if kind == "n" and nwell:
                fill(cell, "nwell", bar.grown(0.33))
            if hvi:
                fill(cell, "hvi", bar.grown(0.53 if kind == "n" else 0.2))
    return outer


def isolated_pwell(cell, inner, ring_width=0.41, top="m1"):
    """Deep n-well under a p-well box, closed by an n-well ring with its n tap.

    inner is the isolated p-well where the devices and their own p tap go. Keep
    every diffusion and tap in it at least 0.45 um inside its edge (n diffusion
    to n-well 0.34 um, p tap to the ring's n tap 0.76 um). The ring's n tap is
    drawn in m1 (or the given top metal) 0.33 um outside inner and 0.41 um
    wide; the caller ties it to the supply it needs. Returns the outer edge of
    the n-well ring.
    """
    # the n-well ring covers the deep n-well edge 1.03 um inside and 0.4 um outside
    nwell_in = inner
    dnwell = inner.grown(1.03)
    nwell_out = dnwell.grown(0.4)
    tap_inner = nwell_in.grown(0.33 + 0.0)
    tap_outer_width = max(ring_width, 0.41)
    ring_outer = tap_inner.grown(tap_outer_width)
    if ring_outer.grown(0.33).x2 > nwell_out.x2:
        nwell_out = ring_outer.grown(0.33)
        dnwell = nwell_out.grown(-0.4)
    for bar in (
        Rect(nwell_out.x1, nwell_out.y1, nwell_out.x2, nwell_in.y1),
        Rect(nwell_out.x1, nwell_in.y2, nwell_out.x2, nwell_out.y2),
        Rect(nwell_out.x1, nwell_in.y1, nwell_in.x1, nwell_in.y2),
        Rect(nwell_in.x2, nwell_in.y1, nwell_out.x2, nwell_in.y2),
    ):
        fill(cell, "nwell", bar)
    fill(cell, "dnwell", dnwell)
    tap_ring(cell, "n", tap_inner, tap_outer_width, top, nwell=False, hvi=False)
    fill(cell, "hvi", nwell_out.grown(0.2))
    return nwell_out


# MIM CAPACITOR
MIM_SIDE = 18.3


def mim_unit(cell, x, y, side=MIM_SIDE, tab=1.0):
    """A cap_mim_m3_1 square with its lower left corner at (x, y).

    The metal 3 bottom plate reaches 0.14 um round the square and one tab below
    it for vias. The top plate is contacted by a row of via3 cuts near the
    bottom edge, covered by metal 4. Returns (top plate m4, bottom tab m3).
    """
    fill(cell, "capm", Rect(x, y, x + side, y + side))
    fill(cell, "m3", Rect(x - 0.14, y - tab, x + side + 0.14, y + side + 0.14))
    top = Rect(x + 0.4, y + 0.4, x + side - 0.4, y + 2.4)
    cut_array(cell, "via3", top, 0.2, 0.2, 0.14)
    fill(cell, "m4", top)
    return top, Rect(x - 0.14, y - tab, x + side + 0.14, y)


# POLY RESISTOR
def resistor_implants(cell, outline):
    """P+ implant, nitride cut and precision marker over a group of segments with their heads."""
    fill(cell, "rpm", outline.grown(0.29, 0.2))
    fill(cell, "psdm", outline.grown(0.11))
    fill(cell, "npc", outline.grown(0.095))


def poly_resistor(cell, x, y, w, body, vertical=True, implants=True):
    """One res_high_po segment, its lower left body corner at (x, y).

    The body is w wide and body long. Each head carries 0.19 x 2.0 um contacts
    under li and metal 1. Returns the m1 of both heads (low end, high end).
    Segments side by side must share their implants: draw them with
    implants=False and call resistor_implants() once over the group.
    """
    head = 2.1
    if not vertical:
        raise NotImplementedError("only vertical segments are drawn")
    low = Rect(x, y - head, x + w, y)
    high = Rect(x, y + body, x + w, y + body + head)
    fill(cell, "poly", Rect(x, y - head, x + w, y + body + head))
    fill(cell, "poly_res", Rect(x, y, x + w, y + body))
    outline = Rect(x, y - head, x + w, y + body + head)
    if implants:
        resistor_implants(cell, outline)
    pads = []
    for end, inner_edge in ((low, low.y2), (high, high.y1)):
        columns = max(1, int(math.floor((w - 0.1 + 0.52) / (0.19 + 0.52) + 1e-6)))
        span = columns * 0.19 + (columns - 1) * 0.52
        x0 = snap(x + w / 2 - span / 2)
        if end is low:
            cy1, cy2 = inner_edge - 0.08 - 2.0, inner_edge - 0.08
        else:
            cy1, cy2 = inner_edge + 0.08, inner_edge + 0.08 + 2.0
        for i in range(columns):
            rect(cell, "licon", x0 + i * 0.71, cy1, x0 + i * 0.71 + 0.19, cy2)
        li = rect(cell, "li", x, cy1 - 0.08, x + w, cy2 + 0.08)
        cut_array(cell, "mcon", li, 0.17, 0.19, 0.06)
        pads.append(fill(cell, "m1", li))
    return pads[0], pads[1]


RESISTOR_HEAD = 2.1


def series_strip(cell, x, top, width, body, segments, gap=1.0, joined_low=True):
    """Equal res_high_po segments side by side in series, with a dummy strip at each end.

    top is the upper edge of the upper heads. Neighbouring segments are joined in metal 1
    at alternate ends, the first pair at the low end (at the high end with joined_low
    False). The implants cover the whole group once. Returns the heads (low, high) of
    every segment in order, and those of the two dummies.
    """
    if abs(snap(body) - body) > 1e-6:
        raise ValueError(f"a resistor segment of {body} um is off the 5 nm grid")
    pitch = width + gap
    y = top - RESISTOR_HEAD - body
    heads = [poly_resistor(cell, x + strip * pitch, y, width, body, implants=False)
             for strip in range(segments + 2)]
    resistor_implants(cell, Rect(x, y - RESISTOR_HEAD, x + (segments + 1) * pitch + width, top))
    chain = heads[1:-1]
    first = 0 if joined_low else 1
    for index in range(segments - 1):
        end = first if index % 2 == 0 else 1 - first
        left, right = chain[index][end], chain[index + 1][end]
        rect(cell, "m1", left.x1, left.y1, right.x2, right.y2)
    return chain, [heads[0], heads[-1]]
