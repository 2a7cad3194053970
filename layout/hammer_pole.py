import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lef
from devices import LABELS, LAYERS, PINS, Rect, cut_array, fill, label, mim_unit, rect, series_strip, snap, via, via_stack

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "hammer_pole.spice"
GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "hammer_pole.gds"
LEF_OUTPUT = ROOT / "build" / "lef" / "hammer_pole.lef"
CELL = "hammer_pole"


class LayoutError(Exception):
    pass


# FLOOR PLAN
# y = 0 is the integrators' lower edge. The channel runs below it, the conveyors hang below the
# channel turned upside down so their pins face it, and agnd sits above integrator_3's conveyor,
# integrator_2 and integrator_1, whose tops are lower than integrator_3's bank.
MARGIN = 5.0
ROW_A = [("xint3", 5.0), ("xint2", 592.5), ("xint1", 1075.8)]   # instance, left edge; agnd's lines drop between the first two
ROW_B = [("xbias", 5.0), ("xlowpass", 227.0), ("xhold", 411.0), ("xtap2", 645.0), ("xtap1", 818.0),
         ("xinput", 991.0), ("xbuffer", 1314.0)]
HOLD_CAP_X = 596.5               # left edge of the hold capacitor's bottom plate
QUIET_X = 1166.0                 # quiet-level string, then its capacitor
AGND_X = 430.3                   # agnd's left edge
AGND_Y = 296.0                   # agnd's lower edge, over integrator_2 (top at 287.8)

# X RESISTORS: each res_50k in the room under a conveyor (lowpass: under bias), with its
# two lines up the gap beside the conveyor (x of the lines), mirrored where the gap is on its right
X_RESISTORS = {"xrlowpass": (199.0, (220.0, 222.8), True), "xrhold": (414.0, (395.0, 399.0), False),
               "xrtap2": (648.0, (639.8, 641.3), False), "xrtap1": (821.0, (812.3, 813.8), False)}
X_LINE_WIDTH = 5.0               # metal 4 of the agnd end, over the x line
HEAD_REACH = 5.0                 # metal 1 above the agnd head, under its stack
HEAD_PAD = 3.0

# CHANNEL: metal 2 tracks, 0.4 um wide at 1 um pitch, from the top; shields on agnd
TRACK_WIDTH = 0.4
TRACK_PITCH = 1.0
SHIELD = "agnd"
TRACKS = (["iin", SHIELD, "trim4", "trim3", "trim2", "trim1", "trim0", SHIELD, "ib_int3", "ib_int2", "ib_int1", SHIELD,
           "sum", SHIELD, "node1", SHIELD, "node2", SHIELD, "node3", SHIELD, "hold", SHIELD,
           "iout", "iout_bp", "iout_br", "iout_hp"])
FIRST_TRACK = -15.3
COLUMN_SPACE = 0.4
SHIELD_JOIN_X = 20.0             # every shield joins the trunk here, left of the signal tracks

# agnd trunk on metal 4, with the conveyors' bias lines under it on metal 2
TRUNK_HEIGHT = 14.0
TRUNK_GAP_ABOVE = 1.5
STUB = 4.0                       # metal 3 of an agnd pin, under its via3 cuts
RISER_HALF = 1.2
WIDE_SPACE = 0.45              # metal 4 joined to the trunk counts as wide
UNDER_TRUNK = ["ib_lowpass", "ib_hold", "ib_tap2", "ib_tap1", "ib_input", "ib_buffer", "ib_agnd"]
LOCAL = ["quiet", "xlowpass", "xhold", "xtap2", "xtap1"]   # one track, the nets side by side

# SUPPLIES: metal 5 straps over the channel's top, each with its stack row in the middle
STRAPS = {"avdd": (-6.2, -0.2), "avss": (-13.8, -7.8)}
STACK_Y = {net: (low + high) / 2 for net, (low, high) in STRAPS.items()}
STRAP_PIN = 6.0                  # metal 4 under each strap's end, for nine via4 cuts

# agnd's lines: its pins over integrator_3's conveyor, across on metal 2 under a metal 4
# band, then down the gap (x of each vertical)
MINI = {"avdd": (281.5, 2.0), "ib_agnd": (283.5, 0.4), "avss": (285.5, 2.0)}   # y, width of the metal 2 runs
GAP_LINES = {"avss": (565.0, 3.0), "avdd": (570.0, 3.0), "ib_agnd": (575.0, 0.5), "agnd": (578.0, 12.0)}

# PINS AT THE BOUNDARY: the ADC's side on the left, the sensor's on the right
PIN_DEPTH = 1.3
PIN_CLEARANCE = 0.3              # free of obstruction on either side of a pin, along its edge
LEAF_GAP = 2.0                   # least room between two placed leaves' shapes
LEFT_PORTS = ["iout", "iout_bp", "iout_br", "iout_hp"]
RIGHT_PORTS = ["iin", "trim4", "trim3", "trim2", "trim1", "trim0"]
STRAP_START = 2.0

# budgets of the plan
AREA_MARGIN = 0.15
MAX_ASPECT = 2.0
AGND_OHMS = 10.0
# agnd's resistance from the kit's high-resistance corner at 85 C
AGND_TEMP = 85.0
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "ngspice"


# SCHEMATIC
def read_schematic(path=SCHEMATIC):
    """Ports and instances of the top cell: {name: (cell, nets)}, in the file's order."""
    ports, instances, inside = None, {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0].lower().startswith("x"):
                raise LayoutError(f"{words[0]} is not an instance, and the macro draws none")
            nodes = [word for word in words[1:] if "=" not in word]
            instances[words[0].lower()] = (nodes[-1], nodes[:-1])
    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {CELL}")
    return ports, instances


def cell_ports(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise LayoutError(f"{path} has no subcircuit {cell}")


# LEAVES
def load_leaf(layout, cell):
    """Copies a drawn leaf into the macro's layout; returns its cell and its pins {port: (metal, Rect)}."""
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        raise LayoutError(f"{path} is not built")
    source = db.Layout()
    source.read(str(path))
    top = source.cell(cell)
    if top is None:
        raise LayoutError(f"{path} has no cell {cell}")
    copy = layout.create_cell(cell)
    copy.copy_tree(top)

    # a port is a label on its pin box; res_50k labels its heads, with no pin boxes
    pins = {}
    for metal in ("m1", "m2", "m3", "m4"):
        texts = top.shapes(source.layer(*LABELS[metal]))
        boxes = [shape.box for shape in top.shapes(source.layer(*PINS[metal])).each()]
        drawn = [shape.box for shape in top.shapes(source.layer(*LAYERS[metal])).each()] if cell == "res_50k" else []
        for text in texts.each():
            if not text.is_text():
                continue
            point = db.Point(text.text.x, text.text.y)
            found = [box for box in boxes + drawn if box.contains(point)]
            if found:
                box = found[0]
                pins[text.text.string] = (metal, Rect(box.left / 1000, box.bottom / 1000, box.right / 1000,
                                                      box.top / 1000))
    ports = cell_ports(cell)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LayoutError(f"{cell}: no pin box for {', '.join(missing)}")
    box = top.dbbox()
    return copy, {port: pins[port] for port in ports}, Rect(box.left, box.bottom, box.right, box.top)


def place(top, leaf, trans):
    top.insert(db.DCellInstArray(leaf.cell_index(), trans))


def has_shapes(leaf, trans, area):
    """Whether the placed leaf draws anything inside an area of the macro."""
    layout = leaf.layout()
    inside = db.DBox(area.x1, area.y1, area.x2, area.y2).transformed(trans.inverted())
    for index in layout.layer_indexes():
        if not leaf.begin_shapes_rec_overlapping(index, inside).at_end():
            return True
    return False


def check_apart(placed, gap=LEAF_GAP):
    """Stops where two placed leaves come within gap of each other: boxes may meet only where one of
    them draws nothing (agnd's box reaches over integrator_3's, above its conveyor)."""
    for index, (name, leaf, trans, box) in enumerate(placed):
        for other_name, other, other_trans, other_box in placed[index + 1:]:
            near = Rect(max(box.x1, other_box.x1) - gap, max(box.y1, other_box.y1) - gap,
                        min(box.x2, other_box.x2) + gap, min(box.y2, other_box.y2) + gap)
            if near.x1 >= near.x2 or near.y1 >= near.y2:
                continue
            if has_shapes(leaf, trans, near) and has_shapes(other, other_trans, near):
                raise LayoutError(f"{name} and {other_name} come within {gap} um of each other in {near}")


def moved(area, trans):
    box = db.DBox(area.x1, area.y1, area.x2, area.y2).transformed(trans)
    return Rect(box.left, box.bottom, box.right, box.top)


# CHANNEL
class Column:
    """A metal 3 line from a pin into the channel, down from above or up from below."""

    def __init__(self, net, x1, x2, start, owner):
        self.net, self.x1, self.x2, self.start, self.owner = net, snap(x1), snap(x2), snap(start), owner
        self.end = None
        self.span = None             # the whole metal 3 extent, once the channel has set it
        self.riser = None

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def low(self):
        return min(self.start, self.end)

    @property
    def high(self):
        return max(self.start, self.end)


def track_heights():
    heights, y = {}, FIRST_TRACK
    shields = []
    for net in TRACKS:
        if net == SHIELD:
            shields.append(y)
        else:
            heights[net] = y
        y -= TRACK_PITCH
    trunk_top = snap(y + TRACK_PITCH - TRACK_WIDTH / 2 - TRUNK_GAP_ABOVE)
    trunk = (snap(trunk_top - TRUNK_HEIGHT), trunk_top)
    y = trunk_top - 1.0
    for net in UNDER_TRUNK:
        heights[net] = snap(y)
        y -= TRACK_PITCH
    local = snap(trunk[0] - 1.5)
    for net in LOCAL:
        heights[net] = local
    bottom = snap(local - TRACK_WIDTH / 2 - 1.5)
    return heights, shields, trunk, bottom


def column_end(column, heights, trunk):
    if column.net in STACK_Y:
        return STACK_Y[column.net]
    if column.net == "agnd":
        return column.start - STUB if column.start > trunk[1] else column.start + STUB
    if column.net not in heights:
        raise LayoutError(f"{column.owner}: {column.net} has no track in the channel")
    return heights[column.net]


def column_reach(column, trunk):
    """The column's whole metal 3 extent (low, high), an agnd column's down or up to the trunk."""
    if column.net == "agnd":
        return (trunk[1], column.start) if column.start > trunk[1] else (column.start, trunk[0])
    if column.net in STACK_Y:
        beyond = 0.71 if column.start > column.end else -0.71
        return min(column.start, column.end - beyond), max(column.start, column.end - beyond)
    return column.low, column.high


def extent(column):
    return column.span or (column.low, column.high)


def check_columns(columns):
    """Stops on two metal 3 columns of different nets that would touch."""
    ordered = sorted(columns, key=lambda c: c.x1)
    clashes = []
    for index, one in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other.x1 >= one.x2 + 5.0:
                break
            if one.net == other.net:
                continue
            # 0.3 um of metal 3 spacing, and 0.05 um on each side for a via2 pad
            near_x = other.x1 < one.x2 + COLUMN_SPACE - 1e-6 and one.x1 < other.x2 + COLUMN_SPACE - 1e-6
            (one_low, one_high), (other_low, other_high) = extent(one), extent(other)
            near_y = other_low < one_high + 0.6 and one_low < other_high + 0.6
            if near_x and near_y:
                clashes.append(f"{one.owner} {one.net} at {one.x1} and {other.owner} {other.net} at {other.x1}")
    if clashes:
        raise LayoutError("columns meet: " + "; ".join(clashes))


def supply_pad(column, y):
    half = 0.71
    return Rect(min(column.x1, column.cx - half), y - half, max(column.x2, column.cx + half), y + half)


def draw_riser(cell, column, trunk, pads):
    """An agnd pin's way to the trunk: its metal 3 column the whole way, which keeps the columns on
    either side apart, with via3 cuts along its first stretch up to a metal 4 riser as wide as the
    supply stacks beside it allow, over the neighbouring columns."""
    low, high = (trunk[1], column.start) if column.start > trunk[1] else (column.start, trunk[0])
    rect(cell, "m3", column.x1, low, column.x2, high)
    via_stack(cell, Rect(column.x1, column.low + 0.1, column.x2, column.high - 0.1), "m3", "m4")
    x1, x2 = column.cx - RISER_HALF, column.cx + RISER_HALF
    for net, pad in pads:
        if pad.y1 < high + 0.3 and low - 0.3 < pad.y2:
            if pad.cx >= column.cx:
                x2 = min(x2, pad.x1 - WIDE_SPACE)
            else:
                x1 = max(x1, pad.x2 + WIDE_SPACE)
    if x1 > column.x1 or x2 < column.x2:
        raise LayoutError(f"{column.owner}: no room for the agnd riser at {column.x1}")
    rect(cell, "m4", x1, low, x2, high)
    column.riser = (x1, x2)


def supply_stack(cell, column, y):
    """Metal 3 column up to its metal 5 strap: via3 cuts across the column, a via4 in the middle."""
    half = 0.71
    area = Rect(column.x1, y - half, column.x2, y + half)
    cut_array(cell, "via3", area, 0.2, 0.2, 0.09)
    pad = Rect(min(area.x1, column.cx - half), y - half, max(area.x2, column.cx + half), y + half)
    fill(cell, "m4", pad)
    cut_array(cell, "via4", Rect(column.cx - 0.59, y - 0.59, column.cx + 0.59, y + 0.59), 0.8, 0.8, 0.19)


def draw_channel(cell, columns, heights, shields, trunk, width):
    """Columns, tracks, shields and trunk; returns each track's extent {net: Rect}."""
    for column in columns:
        column.end = column_end(column, heights, trunk)
        column.span = column_reach(column, trunk)
    check_columns(columns)

    pads = [(column.net, supply_pad(column, column.end)) for column in columns if column.net in STACK_Y]
    reach = {}
    for column in columns:
        if column.net in STACK_Y:
            rect(cell, "m3", column.x1, column.span[0], column.x2, column.span[1])
        elif column.net != "agnd":
            rect(cell, "m3", column.x1, column.low, column.x2, column.high)
        if column.net in STACK_Y:
            supply_stack(cell, column, column.end)
        elif column.net == "agnd":
            draw_riser(cell, column, trunk, pads)
        else:
            via(cell, column.cx, column.end, "m2", "m3")
            low, high = reach.get(column.net, (column.cx, column.cx))
            reach[column.net] = (min(low, column.cx), max(high, column.cx))

    # ports run on to the boundary: the outputs to the ADC's side, iin and the code to the sensor's
    tracks = {}
    for net, (low, high) in reach.items():
        y = heights[net]
        x1 = 0.3 if net in LEFT_PORTS else low - 0.3
        x2 = width - 0.3 if net in RIGHT_PORTS else high + 0.3
        tracks[net] = rect(cell, "m2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
    for net in LEFT_PORTS + RIGHT_PORTS:
        if net not in tracks:
            raise LayoutError(f"port {net} reaches no pin")

    # shields: from the join column to past the last signal track; the two beside the code run on
    # to the sensor's side, between iin and the code and between the code and the bias lines
    signal = set(TRACKS) - {SHIELD} - set(RIGHT_PORTS)
    right = max(track.x2 for net, track in tracks.items() if net in signal) + 3.0
    for index, y in enumerate(shields):
        end = width - 0.3 if index < 2 else right
        rect(cell, "m2", SHIELD_JOIN_X - 0.3, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
        via(cell, SHIELD_JOIN_X, y, "m2", "m3")
    rect(cell, "m3", SHIELD_JOIN_X - 0.25, trunk[1] - 2.0, SHIELD_JOIN_X + 0.25, shields[0] + 0.25)
    via_stack(cell, Rect(SHIELD_JOIN_X - 0.25, trunk[1] - 1.8, SHIELD_JOIN_X + 0.25, trunk[1] - 0.2), "m3", "m4")
    rect(cell, "m4", 0.0, trunk[0], width, trunk[1])
    return tracks


# PASSIVES
def draw_string(layout, top, x, y_top, segments, width, body, ends):
    """The quiet-level string of res_high_po segments; returns the metal 1 heads of its two ends."""
    cell = layout.create_cell("hammer_pole_quiet_string")
    chain, dummies = series_strip(cell, 0.0, 0.0, width, body, segments, 1.0)
    first, last = chain[0][1], chain[-1][1] if segments % 2 == 0 else chain[-1][0]
    # each dummy shorted along and tied to its neighbour's free end, so that no net floats
    for (low, high), end in zip(dummies, (first, last)):
        rect(cell, "m1", low.x1, low.y1, low.x2, high.y2)
        rect(cell, "m1", min(high.x1, end.x1), end.y1, max(high.x2, end.x2), end.y2)
    place(top, cell, db.DTrans(db.DVector(x, y_top)))
    return {ends[0]: first.moved(x, y_top), ends[1]: last.moved(x, y_top)}


def draw_mim(layout, top, name, x, y_top, side):
    """A MIM hung below y_top with its tab and top-plate pad at the top; returns (top pad, tab) in m3."""
    cell = layout.create_cell(f"hammer_pole_{name}")
    pad_width, pad_gap = 0.9, 1.7
    plate, tab = mim_unit(cell, pad_width + pad_gap, 1.0, side, 1.0)
    rect(cell, "m4", 0.0, plate.y1, plate.x1 + 0.5, plate.y2)
    pad = rect(cell, "m3", 0.0, plate.y1, pad_width, plate.y2)
    cut_array(cell, "via3", pad, 0.2, 0.2, 0.09)
    # turned upside down, so the tab and the pad face the channel
    trans = db.DTrans(db.DTrans.M0, db.DVector(x, y_top + tab.y1))
    place(top, cell, trans)
    return moved(pad, trans), moved(tab, trans)


def kit_resistance(folder=KIT_NGSPICE, temp=AGND_TEMP):
    """Sheet resistance of metal 2 to 5 (ohm per square) and of one via1 to via4 cut (ohm), from the kit's
    high-resistance corner, raised from the metal models' tnom to temp by the kit's own coefficients."""
    corner = folder / "r+c" / "res_high__cap_high.spice"
    models = folder / "sky130_fd_pr__model__r+c.model.spice"
    for path in (corner, models):
        if not path.is_file():
            raise LayoutError(f"{path} is not in the kit")
    values = {name: float(value) for name, value in
              re.findall(r"\+\s*(rm[2-5]|rcvia[2-4]?)\s*=\s*([-+.\deE]+)", corner.read_text())}
    text = models.read_text()
    values.update({name: float(value) for name, value in
                   re.findall(r"\.param\s+(tc[12]r(?:m[2-5]|via[2-4]?))\s*=\s*([-+.\deE]+)", text)})
    tnom = re.search(r"\.model\s+sky130_fd_pr__res_generic_m4\s.*?tnom\s*=\s*([-+.\deE]+)", text)
    if tnom is None:
        raise LayoutError(f"{models} gives no tnom for the metal 4 model")
    delta = temp - float(tnom.group(1))

    ohms = {}
    for layer in ("m2", "m3", "m4", "m5", "via1", "via2", "via3", "via4"):
        kit_name = "via" if layer == "via1" else layer
        base = f"r{kit_name}" if layer.startswith("m") else f"rc{kit_name}"
        coefficient = f"r{kit_name}"
        if base not in values or f"tc1{coefficient}" not in values:
            raise LayoutError(f"the kit gives no {base} or tc1{coefficient}")
        ohms[layer] = values[base] * (1 + values[f"tc1{coefficient}"] * delta
                                      + values.get(f"tc2{coefficient}", 0.0) * delta ** 2)
    return ohms


OHMS = None
CUT_RULES = {"via1": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31)}


def cuts_in(area, layer):
    """How many cuts cut_array puts in an area."""
    size, space, margin = CUT_RULES[layer]
    columns = int((area.width - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((area.height - 2 * margin + space) / (size + space) + 1e-6)
    return max(columns, 0) * max(rows, 0)


def metal_ohms(metal, length, width):
    global OHMS
    OHMS = OHMS or kit_resistance()
    return OHMS[metal] * length / width


def via_ohms(via, cuts):
    global OHMS
    OHMS = OHMS or kit_resistance()
    return OHMS[via] / cuts


# BUILD
def build():
    ports, instances = read_schematic()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    leaves = {}
    for name, (cell, nets) in instances.items():
        if cell.startswith("sky130_fd_pr__"):
            continue
        if cell not in leaves:
            leaves[cell] = load_leaf(layout, cell)

    def nets_of(name):
        cell, nets = instances[name]
        return dict(zip(cell_ports(cell), nets))

    heights, shields, trunk, channel_bottom = track_heights()
    columns = []
    outline = []
    placed = []                  # (instance, leaf cell, placement, box) of every leaf
    branches = []                # agnd lines drawn outside the channel: (owner, x, ohms up to the trunk)

    # ROWS: the integrators with their pins down at y = 0, then the conveyors and bias turned upside
    # down with their pins up at the channel's floor
    for row, edge, upside_down in ((ROW_A, 0.0, False), (ROW_B, channel_bottom, True)):
        for name, left in row:
            cell, _ = instances[name]
            leaf, pins, box = leaves[cell]
            if upside_down:
                trans = db.DTrans(db.DTrans.M0, db.DVector(left - box.x1, edge + box.y1))
            else:
                trans = db.DTrans(db.DVector(left - box.x1, edge - box.y1))
            place(top, leaf, trans)
            outline.append(moved(box, trans))
            placed.append((name, leaf, trans, outline[-1]))
            for port, net in nets_of(name).items():
                area = moved(pins[port][1], trans)
                start = area.y2 if upside_down else area.y1
                if abs(start - edge) > 1e-6:
                    raise LayoutError(f"{name}: pin {port} is not at the edge that faces the channel")
                columns.append(Column(net, area.x1, area.x2, start, name))
    row_bottom = min(area.y1 for area in outline)

    # X RESISTORS: at the floor of row B, a and b up the gap beside their conveyor
    res_leaf, res_pins, res_box = leaves["res_50k"]
    for name, (left, lines, mirrored) in X_RESISTORS.items():
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(left + res_box.x2, row_bottom + 2.0 - res_box.y1))
        else:
            trans = db.DTrans(db.DVector(left - res_box.x1, row_bottom + 2.0 - res_box.y1))
        place(top, res_leaf, trans)
        placed.append((name, res_leaf, trans, moved(res_box, trans)))
        nets = nets_of(name)
        _, head = res_pins["a"]
        head = moved(head, trans)
        via(top, head.cx, head.cy, "m1", "m2")
        rect(top, "m2", min(head.cx, lines[0]) - 0.2, head.cy - 0.2, max(head.cx, lines[0]) + 0.2, head.cy + 0.2)
        via(top, lines[0], head.cy, "m2", "m3")
        columns.append(Column(nets["a"], lines[0] - 0.25, lines[0] + 0.25, head.cy - 0.25, name))

        # agnd end: up to metal 4 at its head, then a wide line up the gap to the trunk
        _, head = res_pins["b"]
        head = moved(head, trans)
        if nets["b"] != "agnd":
            raise LayoutError(f"{name}: b is on {nets['b']}, the layout takes it to agnd")
        # the head's metal 1 runs on up, so that the stack to metal 4 has room for its cuts
        landing = rect(top, "m1", head.x1, head.y1, head.x2, head.y2 + HEAD_REACH)
        stack = Rect(head.cx - HEAD_PAD / 2, landing.y2 - HEAD_REACH, head.cx + HEAD_PAD / 2, landing.y2)
        via_stack(top, Rect(landing.x1, stack.y1, landing.x2, stack.y2), "m1", "m2")
        via_stack(top, stack, "m2", "m4")
        half = X_LINE_WIDTH / 2
        rect(top, "m4", min(stack.x1, lines[1] - half), stack.y1, max(stack.x2, lines[1] + half), stack.y2)
        rect(top, "m4", lines[1] - half, stack.y1, lines[1] + half, trunk[0])
        cuts = (via_ohms("via1", cuts_in(Rect(landing.x1, stack.y1, landing.x2, stack.y2), "via1"))
                + via_ohms("via2", cuts_in(stack, "via2")) + via_ohms("via3", cuts_in(stack, "via3")))
        branches.append((name, lines[1], cuts + metal_ohms("m4", trunk[0] - stack.cy + abs(head.cx - lines[1]),
                                                              X_LINE_WIDTH)))

    # HOLD CAPACITOR: hold on its top plate, agnd on its bottom plate
    hold_cap = instances["xchold"][1]
    side = capacitor_side("xchold")
    pad, tab = draw_mim(layout, top, "hold_cap", HOLD_CAP_X, channel_bottom - 2.0, side)
    columns.append(Column(hold_cap[0], pad.cx - 0.25, pad.cx + 0.25, pad.y2, "xchold"))
    columns.append(Column(hold_cap[1], tab.x2 - 3.0, tab.x2 - 2.5, tab.y2, "xchold"))
    outline.append(Rect(HOLD_CAP_X, channel_bottom - 2.0 - side - 3.0, HOLD_CAP_X + side + 3.0, channel_bottom))

    # QUIET LEVEL: the string from agnd to quiet, then its capacitor to avss
    segments = [name for name in instances if name.startswith("xrq")]
    strip_w, strip_l = string_size(segments)
    string_ends = draw_string(layout, top, QUIET_X, channel_bottom - 2.0, len(segments), strip_w, strip_l,
                              ("agnd", "quiet"))
    for net, head in string_ends.items():
        via(top, head.cx, head.y2 - 0.4, "m1", "m3")
        columns.append(Column(net, head.cx - 0.25, head.cx + 0.25, head.y2 - 0.65, "xrq"))
    string_right = QUIET_X + (len(segments) + 2) * (strip_w + 1.0)
    side = capacitor_side("xcq")
    top_net, bottom_net = instances["xcq"][1]
    pad, tab = draw_mim(layout, top, "quiet_cap", string_right + 3.0, channel_bottom - 2.0, side)
    columns.append(Column(top_net, pad.cx - 0.25, pad.cx + 0.25, pad.y2, "xcq"))
    columns.append(Column(bottom_net, tab.cx - 0.6, tab.cx + 0.6, tab.y2, "xcq"))

    # AGND: above integrator_3's conveyor, integrator_2 and integrator_1, its lines across and down the gap
    leaf, pins, box = leaves["agnd"]
    trans = db.DTrans(db.DVector(AGND_X - box.x1, AGND_Y - box.y1))
    place(top, leaf, trans)
    outline.append(moved(box, trans))
    placed.append(("xagnd", leaf, trans, outline[-1]))
    agnd_nets = nets_of("xagnd")
    gap_top = max(y + w / 2 for y, w in MINI.values()) + 0.5
    agnd_pin = None
    for port, net in agnd_nets.items():
        metal, area = pins[port]
        area = moved(area, trans)
        if net == "agnd":
            agnd_pin = area
            continue
        y, w = MINI[net]
        gx, gw = GAP_LINES[net]
        rect(top, "m3", area.x1, y - w / 2, area.x2, area.y1)
        via_stack(top, Rect(area.x1, y - w / 2, area.x2, y + w / 2), "m2", "m3")
        rect(top, "m2", area.x1, y - w / 2, gx + gw, y + w / 2)
        via_stack(top, Rect(gx, y - w / 2, gx + gw, y + w / 2), "m2", "m3")
        columns.append(Column(net, gx, gx + gw, y + w / 2, "xagnd"))
    gx, gw = GAP_LINES["agnd"]
    band = Rect(agnd_pin.x1, gap_top, gx + gw, agnd_pin.y2)
    fill(top, "m4", band)
    rect(top, "m4", gx, trunk[0], gx + gw, gap_top)

    # CHANNEL
    check_apart(placed)
    width = snap(max(area.x2 for area in outline) + MARGIN)
    tracks = draw_channel(top, columns, heights, shields, trunk, width)

    # SUPPLY STRAPS, each ending in its pin at the sensor's side
    boundary = Rect(0.0, snap(row_bottom - MARGIN), width, snap(max(area.y2 for area in outline) + MARGIN))
    pin_areas = {}
    for net, (y1, y2) in STRAPS.items():
        rect(top, "m5", STRAP_START, y1, width, y2)
        pin = Rect(width - STRAP_PIN, y1, width, y2)
        fill(top, "m4", pin)
        cut_array(top, "via4", pin, 0.8, 0.8, 0.31)
        pin_areas[net] = ("m4", Rect(width - PIN_DEPTH, y1, width, y2))

    # SIGNAL PINS on metal 3 at the track ends
    for net in LEFT_PORTS + RIGHT_PORTS:
        track = tracks[net]
        right = net in RIGHT_PORTS
        x = track.x2 - 0.5 if right else track.x1 + 0.5
        via(top, x, track.cy, "m2", "m3")
        edge = Rect(width - PIN_DEPTH, track.cy - 0.25, width, track.cy + 0.25) if right \
            else Rect(0.0, track.cy - 0.25, PIN_DEPTH, track.cy + 0.25)
        fill(top, "m3", edge)
        pin_areas[net] = ("m3", edge)
    pin_areas["agnd"] = ("m4", Rect(0.0, trunk[0], PIN_DEPTH, trunk[1]))

    missing = [port for port in ports if port not in pin_areas]
    if missing:
        raise LayoutError(f"ports without a pin: {', '.join(missing)}")
    for net in ports:
        metal, area = pin_areas[net]
        label(top, metal, area.cx, area.cy, net, area)
    for net, track in tracks.items():
        if net not in ports:
            label(top, "m2", track.x1 + 0.3, track.cy, net)
    fill(top, "boundary", boundary)

    # the boundary's lower left corner becomes the origin, as the LEF abstract has it
    shift = db.DTrans(db.DVector(-boundary.x1, -boundary.y1))
    top.transform(shift)
    pin_areas = {net: (metal, moved(area, shift)) for net, (metal, area) in pin_areas.items()}
    boundary = moved(boundary, shift)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))

    # LEF ABSTRACT: every metal blocked over the whole macro but for each pin, which keeps a clear
    # margin on either side along its edge, so that a router reaches it from outside
    LEF_OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    blocked = {}
    for metal in ("li", "m1", "m2", "m3", "m4", "m5"):
        region = db.Region(boundary.box())
        for net in ports:
            pin_metal, area = pin_areas[net]
            if pin_metal == metal:
                region -= db.Region(Rect(area.x1, area.y1 - PIN_CLEARANCE, area.x2, area.y2 + PIN_CLEARANCE).box())
        pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_simple)
        blocked[metal] = sorted((Rect(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                                 for b in (polygon.bbox() for polygon in pieces.each())), key=lambda r: (r.y1, r.x1))
    LEF_OUTPUT.write_text(lef.macro(CELL, boundary, [(net, *pin_areas[net]) for net in ports], blocked,
                                    direction=port_directions(), gate_area=gate_areas(ports)))

    report(boundary, leaves, instances, trunk, agnd_pin, band, columns, branches)
    return top


def capacitor_side(name):
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if sizes.get("w") != sizes.get("l"):
                raise LayoutError(f"{name}: only a square MIM is drawn")
            return float(sizes["w"])
    raise LayoutError(f"{SCHEMATIC} has no {name}")


def string_size(names):
    sizes = set()
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes.add((float(values["w"]), float(values["l"])))
    if len(sizes) != 1:
        raise LayoutError(f"the quiet-level segments differ in size: {sorted(sizes)}")
    return sizes.pop()


def gate_areas(ports, folder=ROOT / "cells"):
    """Gate area (um2) that each port reaches through the leaves' transistors, w x l x m of every gate on it."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        name, inside = None, False
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, inside = words[1], True
                cells[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                inside = False
            elif inside:
                nodes = [word for word in words[1:] if "=" not in word]
                sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                cells[name][1].append((nodes[:-1], nodes[-1], sizes))
    if CELL not in cells:
        raise LayoutError(f"{folder} has no subcircuit {CELL}")

    def reached(cell, net):
        area = 0.0
        for nodes, model, sizes in cells[cell][1]:
            if "fet" in model:
                if len(nodes) != 4:
                    raise LayoutError(f"{cell}: a transistor of {model} with {len(nodes)} nets")
                if nodes[1] == net:
                    area += float(sizes["w"]) * float(sizes["l"]) * float(sizes.get("m", 1))
            elif model in cells:
                area += sum(reached(model, port) for port, node in zip(cells[model][0], nodes) if node == net)
        return area

    return {net: reached(CELL, net) for net in ports}


def port_directions():
    return {"iin": "INPUT", "trim4": "INPUT", "trim3": "INPUT", "trim2": "INPUT", "trim1": "INPUT", "trim0": "INPUT",
            "iout": "OUTPUT", "iout_bp": "OUTPUT", "iout_br": "OUTPUT", "iout_hp": "OUTPUT", "agnd": "OUTPUT",
            "avdd": "INOUT", "avss": "INOUT"}


# BUDGETS
def buffer_ohms(leaf, pin):
    """agnd's own metal from its buffer's top output row to its agnd pin: the metal 3 column with its
    metal 4 strap, then the metal 4 bus across to the pin stub and the stub down to the edge."""
    layout = leaf.layout()
    own = [shape.dbbox() for shape in leaf.shapes(layout.layer(*LAYERS["m4"])).each()]
    straps = [box for box in own if box.height() > 20.0 and box.width() < 10.0]
    buses = [box for box in own if box.width() > 500.0]
    if not straps or len(buses) != 1:
        raise LayoutError(f"agnd: {len(straps)} trunk straps and {len(buses)} buses on metal 4, one bus expected")
    strap, bus = max(straps, key=lambda box: box.width()), buses[0]
    column = db.Region(leaf.begin_shapes_rec(layout.layer(*LAYERS["m3"]))) & db.Region(db.Box(
        round(strap.left * 1000), round(strap.bottom * 1000), round(strap.right * 1000), round(strap.top * 1000)))
    pieces = sorted((polygon.bbox() for polygon in column.merged().each()), key=lambda box: box.height())
    if not pieces:
        raise LayoutError("agnd: no metal 3 column under the trunk strap")
    width = pieces[-1].width() / 1000
    length = strap.top - bus.top
    along = 1 / (1 / metal_ohms("m3", length, width) + 1 / metal_ohms("m4", length, strap.width()))
    across = metal_ohms("m4", abs(pin.cx - strap.center().x), bus.height())
    return along + across + metal_ohms("m4", bus.bottom - pin.y1, pin.width)


def report(boundary, leaves, instances, trunk, agnd_pin, band, columns, branches):
    leaf_area = 0.0
    for name, (cell, _) in instances.items():
        if cell in leaves:
            box = leaves[cell][2]
            leaf_area += box.width * box.height
    area = boundary.width * boundary.height
    aspect = max(boundary.width, boundary.height) / min(boundary.width, boundary.height)
    print(f"hammer_pole: {boundary.width:.2f} x {boundary.height:.2f} um, {area / 1e6:.4f} mm2, "
          f"{area / leaf_area - 1:+.1%} on the leaves' {leaf_area / 1e6:.4f} mm2 (budget {AREA_MARGIN:+.0%}), "
          f"aspect {aspect:.2f} (budget {MAX_ASPECT:g})")

    # agnd: the buffer's own trunk to its pin, the pin band and gap line, along the trunk, then each
    # pin's riser and cuts
    gx, gw = GAP_LINES["agnd"]
    leaf = buffer_ohms(leaves["agnd"][0], leaves["agnd"][1]["agnd"][1])
    down = leaf + metal_ohms("m4", band.x2 - agnd_pin.cx, band.height) + metal_ohms("m4", band.y1 - trunk[1], gw)
    print(f"agnd: {leaf:.2f} ohm at 85 C in agnd itself, from its buffer's top output row to its pin")
    risers = list(branches)
    for column in columns:
        if column.net != "agnd":
            continue
        edge = trunk[1] if column.start > trunk[1] else trunk[0]
        cuts = cuts_in(Rect(column.x1, column.low + 0.1, column.x2, column.high - 0.1), "via3")
        ohms = (metal_ohms("m4", abs(column.start - edge), column.riser[1] - column.riser[0])
                + metal_ohms("m3", STUB, column.x2 - column.x1) + via_ohms("via3", cuts))
        risers.append((column.owner, column.cx, ohms))
    worst = 0.0
    for owner, x, local in risers:
        ohms = down + metal_ohms("m4", abs(x - (gx + gw / 2)), trunk[1] - trunk[0]) + local
        worst = max(worst, ohms)
        print(f"agnd branch to {owner} at x = {x:.1f}: {ohms:.2f} ohm at 85 C "
              f"({'met' if ohms <= AGND_OHMS else 'missed'}, budget {AGND_OHMS:g})")
    print(f"agnd: farthest branch {worst:.2f} ohm at 85 C (budget {AGND_OHMS:g})")

    # supply straps, fed at the sensor's side only
    for net, (low, high) in STRAPS.items():
        ohms = metal_ohms("m5", boundary.width - STRAP_START, high - low)
        pin = Rect(boundary.width - STRAP_PIN, low, boundary.width, high)
        cuts = cuts_in(pin, "via4")
        print(f"{net}: metal 5 strap {high - low:g} um wide, {ohms:.2f} ohm end to end at 85 C, {cuts} via4 cuts "
              f"({via_ohms('via4', cuts):.3f} ohm) at its pin")


if __name__ == "__main__":
    try:
        build()
    except (LayoutError, ValueError) as error:
        sys.exit(f"hammer_pole: {error}")
