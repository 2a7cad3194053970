import argparse
import copy
import math
import sys
from pathlib import Path

import klayout.db as db

try:
    from . import devices as dev
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import devices as dev

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "moccii_feedback.spice"
SERIES_RESISTOR_NETLIST = ROOT / "cells" / "res_50k.spice"
CELL = "moccii_feedback"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po"
SERIES_RESISTOR = "res_50k"    # a cell of equal segments in series, drawn as they stand
MIM = "sky130_fd_pr__cap_mim_m3_1"

# FLOORPLAN
# Rows from bottom to top: name, kind, dummies at the row ends, segments, and optionally a dict
# of finger limits that the netlist must keep: fewest, the fewest fingers of each device in a
# matched group (MATCHED_FINGERS unless given), and widest, the widest finger (FINGER_MAX unless
# given). A segment is one body (the avss substrate, the shared avdd well, or a well of its own
# tied to the device's body net) and holds groups. The devices of a group have one finger width
# in the netlist and are interleaved. A device named in several segments of a row has its
# fingers shared out evenly over them.
FLOORPLAN = [
    ("mirror_n", "n", True, [("substrate", [["xmnm", "xmn_zp1", "xmn_zp2", "xmn_turn_p"]])]),
    ("mirror_n2", "n", True, [("substrate", [["xmn_turn_n", "xmn_zn"]])]),
    ("cascode_n", "n", True, [("substrate", [["xmnci", "xmnc_zp1", "xmnc_zp2", "xmnc_turn_n",
                                             "xmnc_turn_p", "xmnc_zn"]])]),
    ("bias_n", "n", False, [("substrate", [["xmnb", "xmns", "xmnl", "xmnlr"], ["xmncn"]])]),
    ("isolated_n", "n", False, [("pwell", [["xmn1"]]), ("pwell", [["xmn2"]]),
                                ("pwell", [["xmls"]]), ("pwell", [["xmlr"]])]),
    # xmpcr has a group of its own. Sharing one with the cascodes, its 26.5 um left 0.98 um as
    # the only common finger, and the 226 extracted fingers kept ngspice from finding the whole
    # filter's operating point at code 31 (fast_hot).
    ("cascode_p", "p", True, [("avdd", [["xmpc_zp1", "xmpc_zp2", "xmpc_turn_n", "xmpc_turn_p",
                                         "xmpc_zn"], ["xmpcr"]])]),
    ("mirror_p", "p", True, [("avdd", [["xmpm", "xmp_zp1", "xmp_zp2", "xmp_turn_n"]])]),
    ("mirror_p2", "p", True, [("avdd", [["xmp_turn_p", "xmp_zn"], ["xmpr"]])]),
    ("bias_p", "p", False, [("avdd", [["xmpb", "xmpf", "xmpcn"]])]),
    ("follower_p", "p", False, [("nwell", [["xmp1"]]), ("nwell", [["xmp2"]])]),
]
SHARED = ("substrate", "avdd")

FINGER_MAX = 10.0
FINGER_MIN = 0.42
MATCHED_FINGERS = 2         # fewest fingers of a device in a matched group
ROW_LENGTH = 140.0          # a longer row is folded into an even count of stacked rows
RESISTOR_SEGMENT = 20.0     # target body length of one resistor segment

# DRAWING RULES
SD = dev.SD_LENGTH          # source/drain strip between gates and at island ends
COLUMN = dev.COLUMN_WIDTH   # metal 1 from a strip or gate head to its track
TRACK = dev.RAIL_WIDTH
TRACK_PITCH = dev.RAIL_PITCH
ISLAND_GAP = 0.4
ENDCAP = 0.15
PAD_GAP = 0.22              # gate head below the diffusion
PAD_HEIGHT = 0.33
TAP_GAP = 0.5               # diffusion top to tap strip
TAP_HEIGHT = 0.41
TAP_OVERHANG = 1.2
TAP_PIN = 0.8               # tap pin in from the strip end
RING_TAP_GAP = 0.33         # isolated p-well edge to the n tap of its ring
CHANNEL_MARGIN = 0.35
WELL_MARGIN = 0.5           # isolated p-well beyond its devices and tap
DIVIDER = 1.0               # n-well between two isolated p-wells
OWN_WELL_GAP = 2.6          # thick-oxide n-wells of different nets keep 2.0 um apart (nwell.8)
AVDD_WELL_MARGIN = 0.9
TRUNK_WIDTH = 0.4
SUPPLY_WIDTH = 1.2
TRUNK_SPACE = 0.4
TRUNK_CLEARANCE = 2.0
RESISTOR_GAP = 1.0          # between neighbouring resistor strips
MIM_GAP = 3.0
MIM_PAD = 1.7               # top-plate m3 pad to the capm edge: capm.11 asks 1.34 um, capm.2b 1.2 um
PORT_PIN = 1.0

# clearance from one row's well edge to the next row's, by the kinds that meet
EDGE_GAP = {
    ("substrate", "substrate"): 0.0,
    ("substrate", "ring"): 0.6,
    ("substrate", "avdd"): 1.0,
    ("ring", "avdd"): 0.0,
    ("avdd", "avdd"): 0.0,
    ("avdd", "nwell"): 2.3,
    ("avdd", "passive"): 1.5,
    ("nwell", "passive"): 1.5,
}


class LayoutError(Exception):
    pass


# NETLIST
class Device:
    def __init__(self, name, model, nodes, params):
        self.name = name
        self.model = model
        self.nodes = nodes
        try:
            self.w = float(params["w"])
            self.l = float(params["l"])
            multiplier = float(params.get("m", 1))
            mult = float(params.get("mult", multiplier))
        except (KeyError, ValueError):
            raise LayoutError(f"{name}: needs numeric w, l and m") from None
        if float(params.get("nf", 1)) != 1:
            raise LayoutError(f"{name}: nf must be 1")
        if multiplier != int(multiplier) or multiplier < 1:
            raise LayoutError(f"{name}: m must be a whole number")
        if multiplier != 1 and model not in (NFET, PFET):
            raise LayoutError(f"{name}: only a transistor may carry m")
        if mult != multiplier:
            raise LayoutError(f"{name}: m={multiplier:g} and mult={mult:g} must both be the finger count")
        # a transistor line is one drawn finger (w) and the count of fingers (m)
        self.finger = self.w
        self.count = int(multiplier)
        self.w *= multiplier

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def bulk(self):
        return self.nodes[3]


def read_netlist(path, name):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            if words[-1] == SERIES_RESISTOR:
                count, w, l = dev.series_resistor(SERIES_RESISTOR_NETLIST, SERIES_RESISTOR)
                devices[words[0]] = Device(words[0], RESISTOR, words[1:-1], {"w": w, "l": count * l})
                devices[words[0]].segments = count
                continue
            model = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise LayoutError(f"no kit model in: {line}")
            params = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
            devices[words[0]] = Device(words[0], words[model], words[1:model], params)
        elif inside:
            raise LayoutError(f"unexpected line in {name}: {line}")
    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {name}")
    return ports, devices


# FINGERS
def finger_width(devices, fewest=1, widest=FINGER_MAX):
    """The one finger of a group's devices as the netlist gives it, and each device's count."""
    widths = {device.finger for device in devices}
    names = ", ".join(f"{device.name} (w={device.finger:g} m={device.count})" for device in devices)
    if len(widths) != 1:
        raise LayoutError(f"{names} share a row of equal fingers but differ in finger width")
    width = widths.pop()
    if not FINGER_MIN <= width <= widest:
        raise LayoutError(f"{names}: a finger must lie between {FINGER_MIN:g} and {widest:g} um")
    counts = [device.count for device in devices]
    if min(counts) < fewest:
        raise LayoutError(f"{names}: a matched group needs at least {fewest} fingers of each device")
    return width, counts


def interleave(counts):
    """Finger order mirrored about the group centre, a device's fingers paired on their drain."""
    half, centre = [], []
    for index, (name, fingers) in enumerate(counts.items()):
        pairs, single = divmod(fingers, 2)
        for k in range(pairs // 2):
            half.append(((k + 0.5) / (pairs // 2), index, name))
        centre += [name] * (2 * (pairs % 2) + single)
    half.sort()
    left = [name for _, _, name in half for _ in range(2)]
    return left + centre + left[::-1]


class Finger:
    def __init__(self, name, gate, source, drain, w, l):
        self.name, self.gate, self.source, self.drain, self.w, self.l = name, gate, source, drain, w, l


class Island:
    """One diffusion with its gates; sd holds the net of every strip from left to right."""

    def __init__(self, w, l, first):
        self.w, self.l = w, l
        self.sd = [first]
        self.gates = []
        self.names = []

    @property
    def length(self):
        return dev.snap(len(self.gates) * (self.l + SD) + SD)


def islands_of(fingers):
    # Neighbouring fingers share a strip only when it is one net; elsewhere the diffusion
    # is broken, because a gate between two unrelated strips would be an extra device.
    islands = []
    for finger in fingers:
        island = islands[-1] if islands else None
        if island and (island.w, island.l) == (finger.w, finger.l) and island.sd[-1] in (finger.source, finger.drain):
            far = finger.drain if island.sd[-1] == finger.source else finger.source
        else:
            island = Island(finger.w, finger.l, finger.source)
            islands.append(island)
            far = finger.drain
        island.gates.append(finger.gate)
        island.names.append(finger.name)
        island.sd.append(far)
    return islands


def group_fingers(names, devices, model, bulk, width_joint=None, fewest=1, parts=1, widest=FINGER_MAX):
    """Finger order of a group in each of parts rows, every device shared out evenly over them."""
    missing = [name for name in names if name not in devices]
    if missing:
        raise LayoutError(f"devices missing from the netlist: {', '.join(missing)}")
    group = [devices[name] for name in names]
    for device in group:
        if device.model != model:
            raise LayoutError(f"{device.name} is {device.model}, its row holds {model}")
        if bulk is not None and device.bulk != bulk:
            raise LayoutError(f"{device.name} has body {device.bulk}, its row is tied to {bulk}")
    if len({device.l for device in group}) != 1:
        raise LayoutError(f"{', '.join(names)} differ in length and cannot share a group")
    width, counts = finger_width(group, fewest if len(group) > 1 else 1, widest)
    if width_joint is not None and width != width_joint:
        raise LayoutError(f"{', '.join(names)}: fingers of {width:g} um in a row of {width_joint:g} um")

    # Folded rows come in mirrored pairs, so each device's centroid stays on the group centre.
    # Spare fingers go to both rows of a pair where they can, starting at another pair for
    # each device.
    rows = []
    for part in range(parts):
        share = {}
        for index, (name, n) in enumerate(zip(names, counts)):
            start = 2 * index if parts > 2 else index
            share[name] = n // parts + (1 if (part - start) % parts < n % parts else 0)
        order = interleave(share) if len(group) > 1 else names * share[names[0]]
        if part % 2:
            order.reverse()
        rows.append([Finger(name, devices[name].gate, devices[name].source, devices[name].drain,
                            width, devices[name].l) for name in order])
    return rows


# GEOMETRY RECORDS
class Pin:
    """Where a net leaves a row: a column from start up or down to a track of the channel."""

    def __init__(self, net, x, start, side, layer="m1", width=COLUMN):
        self.net, self.x, self.start, self.side, self.layer, self.width = net, x, start, side, layer, width


class RowPlan:
    def __init__(self, name, cell):
        self.name = name
        self.cell = cell
        self.pins = []
        self.bottom = 0.0       # core, from gate heads to tap implant
        self.top = 0.0
        self.below = 0.0        # wells beyond the core
        self.above = 0.0
        self.bottom_kind = self.top_kind = "substrate"
        self.x1 = self.x2 = 0.0
        self.holes = []         # isolated p-wells
        self.dnwell = self.ring = None
        self.avdd = False
        self.offset = 0.0
        self.drawn = {}         # device -> drawn width (resistor length, MIM side)


# TRANSISTOR ROWS
def draw_island(cell, x, island, pins):
    w, l = island.w, island.l
    pitch = l + SD
    dev.rect(cell, "diff", x, 0, x + island.length, w)

    # source and drain strips
    contacts = max(1, int(math.floor((w - 0.12 - 0.17) / 0.34 + 1e-6)) + 1)
    span = contacts * 0.17 + (contacts - 1) * 0.17
    low = dev.snap(w / 2 - span / 2)
    for index, net in enumerate(island.sd):
        cx = dev.snap(x + SD / 2 + index * pitch)
        left = dev.snap(cx - 0.085)
        for j in range(contacts):
            dev.rect(cell, "licon", left, low + j * 0.34, left + 0.17, low + j * 0.34 + 0.17)
        li = dev.rect(cell, "li", left - 0.08, low - 0.08, left + 0.25, low + span + 0.08)
        dev.cut_array(cell, "mcon", li, 0.17, 0.19, 0.06)
        dev.rect(cell, "m1", cx - COLUMN / 2, li.y1, cx + COLUMN / 2, li.y2)
        pins.append(Pin(net, cx, li.y1, "up"))

    # gates, each with a contact head below the diffusion
    head = max(l, 0.33)
    for index, net in enumerate(island.gates):
        gx = dev.snap(x + SD + index * pitch)
        cx = dev.snap(gx + l / 2)
        dev.rect(cell, "poly", gx, -PAD_GAP, gx + l, w + ENDCAP)
        dev.rect(cell, "poly", cx - head / 2, -PAD_GAP - PAD_HEIGHT, cx + head / 2, -PAD_GAP)
        licon = dev.rect(cell, "licon", cx - 0.085, -PAD_GAP - 0.25, cx + 0.085, -PAD_GAP - 0.08)
        dev.fill(cell, "li", licon.grown(0.08))
        dev.fill(cell, "mcon", licon)
        dev.rect(cell, "m1", cx - COLUMN / 2, licon.y1 - 0.06, cx + COLUMN / 2, licon.y2 + 0.06)
        pins.append(Pin(net, cx, licon.y2 + 0.06, "down"))
    dev.rect(cell, "npc", x + SD - 0.1, -PAD_GAP - PAD_HEIGHT - 0.1, x + island.length - SD + 0.1, -PAD_GAP + 0.02)
    return x + island.length


def row_fingers(kind, segments, devices, matched, parts=1, fewest=MATCHED_FINGERS, widest=FINGER_MAX):
    """For each of parts rows, the fingers of every segment with the segment's well and body net."""
    model = NFET if kind == "n" else PFET
    supply = "avss" if kind == "n" else "avdd"

    # a device named in several segments gets an even share of its fingers in each
    named = [name for _, groups in segments for names in groups for name in names]
    devices = dict(devices)
    for name in set(named):
        if named.count(name) > 1 and name in devices:
            share = copy.copy(devices[name])
            share.count, spare = divmod(devices[name].count, named.count(name))
            if spare:
                raise LayoutError(f"{name}: {devices[name].count} fingers do not share out over {named.count(name)} wells")
            share.w = share.finger * share.count
            devices[name] = share

    # one finger width for a row of devices in wells of their own, so the row is one height
    joint = None
    if all(well not in SHARED and len(groups) == 1 and len(groups[0]) == 1 for well, groups in segments):
        joint, _ = finger_width([devices[groups[0][0]] for _, groups in segments if groups[0][0] in devices],
                                widest=widest)

    rows = [[] for _ in range(parts)]
    for well, groups in segments:
        bulk = supply if well in SHARED else devices[groups[0][0]].bulk if groups[0][0] in devices else None
        least = fewest if matched else 1
        shares = [group_fingers(names, devices, model, bulk, joint, least, parts, widest) for names in groups]
        for part in range(parts):
            rows[part].append((well, bulk, [finger for share in shares for finger in share[part]]))
    return rows


def row_length(built, dummies):
    """Drawn length of a one-segment row in the shared substrate or well; 0 for any other row."""
    if len(built) != 1 or built[0][0] not in SHARED:
        return 0.0
    fingers = built[0][2]
    length = sum(island.length + ISLAND_GAP for island in islands_of(fingers)) + 2 * TAP_OVERHANG
    if dummies:
        length += 2 * (fingers[0].l + SD + ISLAND_GAP)
    return length


def draw_transistor_row(layout, prefix, name, kind, dummies, built):
    cell = layout.create_cell(f"{prefix}_{name}")
    plan = RowPlan(name, cell)
    if not all(fingers for _, _, fingers in built):
        raise LayoutError(f"row {name} is left without fingers")

    # Dummies at the row ends have gate, source and drain on their segment's body net (the
    # supply in a shared well or substrate), so LVS drops them and no junction is forward biased.
    if dummies:
        built = [(well, bulk, list(fingers)) for well, bulk, fingers in built]
        first, last = built[0][2][0], built[-1][2][-1]
        left, right = built[0][1], built[-1][1]
        built[0][2].insert(0, Finger("dummy", left, left, left, first.w, first.l))
        built[-1][2].append(Finger("dummy", right, right, right, last.w, last.l))

    tallest = max(finger.w for _, _, fingers in built for finger in fingers)
    tap_y = dev.snap(tallest + TAP_GAP)
    x = 0.0
    for index, (well, bulk, fingers) in enumerate(built):
        if index:
            x += 2 * WELL_MARGIN + DIVIDER if well == "pwell" else 2 * 0.33 + OWN_WELL_GAP
        start = x + TAP_OVERHANG
        x = start
        for island in islands_of(fingers):
            x = draw_island(cell, x, island, plan.pins) + ISLAND_GAP
            for finger_name in island.names:
                plan.drawn[finger_name] = plan.drawn.get(finger_name, 0.0) + island.w
        end = x - ISLAND_GAP

        # implants
        area = dev.Rect(start, 0, end, tallest)
        if kind == "n":
            dev.fill(cell, "nsdm", area.grown(0.125))
            dev.fill(cell, "hvntm", area.grown(0.185))
        else:
            dev.fill(cell, "psdm", area.grown(0.125))

        # body tap, a strip above the devices in li with a pin at each end
        strip = dev.Rect(start - TAP_OVERHANG, tap_y, end + TAP_OVERHANG, tap_y + TAP_HEIGHT)
        dev.tap(cell, "p" if kind == "n" else "n", strip, top="li", nwell=False, hvi=False)
        for px in (strip.x1 + TAP_PIN, strip.x2 - TAP_PIN):
            pad = dev.via(cell, px, strip.cy, "li", "m1")
            plan.pins.append(Pin(bulk, px, pad.y1, "up"))

        if well == "pwell":
            plan.holes.append(dev.Rect(strip.x1, 0, strip.x2, strip.y2).grown(WELL_MARGIN))
        elif well == "nwell":
            dev.fill(cell, "nwell", dev.Rect(strip.x1, 0, strip.x2, strip.y2).grown(0.33))
        x = strip.x2

    plan.drawn.pop("dummy", None)
    plan.x2 = x
    plan.bottom = -PAD_GAP - PAD_HEIGHT - 0.1
    plan.top = dev.snap(tap_y + TAP_HEIGHT + 0.125)
    wells = {well for well, _, _ in built}
    if wells == {"pwell"}:
        # one deep n-well under every p-well, closed by an n-well ring (nwell.5a, nwell.6)
        inside = union_box(plan.holes)
        plan.dnwell = inside.grown(1.03)
        plan.ring = plan.dnwell.grown(0.4)

        # An n tap on each end of the ring ties it to avdd in metal. Magic checks well taps
        # in windows, so a ring that reaches past the avdd well above it fails nwell.4 without them.
        for x1 in (inside.x1 - RING_TAP_GAP - TAP_HEIGHT, inside.x2 + RING_TAP_GAP):
            bar = dev.Rect(x1, inside.y1, x1 + TAP_HEIGHT, inside.y2)
            dev.tap(cell, "n", bar, top="li", nwell=False, hvi=False)
            pad = dev.via(cell, bar.cx, bar.y2 - TAP_PIN, "li", "m1")
            plan.pins.append(Pin("avdd", bar.cx, pad.y1, "up"))
        plan.below = dev.snap(plan.bottom - plan.ring.y1)
        plan.above = dev.snap(plan.ring.y2 - plan.top)
        plan.x1, plan.x2 = min(plan.x1, plan.ring.x1), max(plan.x2, plan.ring.x2)
        plan.bottom_kind = plan.top_kind = "ring"
    elif len(wells) == 1:
        plan.bottom_kind = plan.top_kind = wells.pop()
        plan.avdd = plan.bottom_kind == "avdd"
        if plan.bottom_kind in ("avdd", "nwell"):
            plan.above = 0.33 - 0.125
    else:
        raise LayoutError(f"row {name} mixes well kinds")
    return plan


def union_box(boxes):
    box = boxes[0]
    for other in boxes[1:]:
        box = box.union(other)
    return box


# RESISTOR AND MIM
def resistor_chain(resistors):
    """The resistor as (first net, last net, segment count, w, segment body, drawn length of each device).

    It is either one device, split here into an even count of segments, or equal
    res_high_po devices in series, drawn one segment each.
    """
    for resistor in resistors:
        if resistor.nodes[2] != "avss":
            raise LayoutError(f"{resistor.name} has body {resistor.nodes[2]}, it is drawn on the avss substrate")
    if len(resistors) == 1:
        resistor = resistors[0]
        segments = getattr(resistor, "segments", None) or max(2, 2 * round(resistor.l / RESISTOR_SEGMENT / 2))
        body = dev.snap(resistor.l / segments)
        if abs(body * segments - resistor.l) > 0.001 * resistor.l:
            raise LayoutError(f"{resistor.name}: l={resistor.l:g} does not split into {segments} segments")
        return resistor.nodes[0], resistor.nodes[1], segments, resistor.w, body, {resistor.name: segments * body}

    ends = {resistor.nodes[1] for resistor in resistors}
    starts = [resistor for resistor in resistors if resistor.nodes[0] not in ends]
    following = {resistor.nodes[0]: resistor for resistor in resistors}
    chain = starts[:1]
    while chain and len(chain) < len(resistors) and chain[-1].nodes[1] in following:
        chain.append(following[chain[-1].nodes[1]])
    names = ", ".join(resistor.name for resistor in resistors)
    if len(starts) != 1 or len({resistor.name for resistor in chain}) != len(resistors):
        raise LayoutError(f"{names} are not one chain in series")
    sizes = {(resistor.w, resistor.l) for resistor in resistors}
    if len(sizes) != 1:
        raise LayoutError(f"{names} differ in size: {sorted(sizes)}")
    if len(chain) % 2:
        raise LayoutError(f"{names}: an odd count of segments would end at the far heads")
    w, body = sizes.pop()
    if dev.snap(body) != body:
        raise LayoutError(f"{names}: l={body:g} is off the 5 nm grid")
    return (chain[0].nodes[0], chain[-1].nodes[1], len(chain), w, body,
            {resistor.name: body for resistor in chain})


def draw_passive_row(layout, prefix, devices):
    """The resistor with a dummy strip at each end, then every MIM from left to right."""
    cell = layout.create_cell(f"{prefix}_passive")
    plan = RowPlan("passive", cell)
    plan.bottom_kind = plan.top_kind = "passive"
    resistors = [d for d in devices.values() if d.model == RESISTOR]
    capacitors = [d for d in devices.values() if d.model == MIM]
    if not resistors or not capacitors:
        raise LayoutError("the passive row needs a res_high_po and at least one cap_mim_m3_1")
    first_net, last_net, segments, width, body, drawn = resistor_chain(resistors)

    # resistor: an even count of straight segments in series, both ends at the foot
    strip_top = body + 2 * dev.RESISTOR_HEAD
    chain, dummies = dev.series_strip(cell, 0.0, strip_top, width, body, segments, RESISTOR_GAP, joined_low=False)
    length = (segments + 1) * (width + RESISTOR_GAP) + width
    first, last = chain[0][0], chain[-1][0]
    plan.pins.append(Pin(first_net, first.cx, first.y1, "down"))
    plan.pins.append(Pin(last_net, last.cx, last.y1, "down"))

    # end strips are dummies with both heads on avss, so LVS drops them
    for low, high in dummies:
        dev.rect(cell, "m1", low.cx - 0.25, low.y1, low.cx + 0.25, high.y2)
        plan.pins.append(Pin("avss", low.cx, low.y1, "down"))

    # MIMs: each top plate through via3 to an m3 pad beside its bottom plate
    x = length
    my = 1.0
    top = strip_top
    for capacitor in capacitors:
        if abs(capacitor.w - capacitor.l) > 1e-6:
            raise LayoutError(f"{capacitor.name}: only a square MIM unit is drawn")
        side = capacitor.w
        mx = dev.snap(x + MIM_GAP + MIM_PAD + 0.9)
        plate, tab = dev.mim_unit(cell, mx, my, side=side)
        dev.rect(cell, "m4", mx - MIM_PAD - 0.9, plate.y1, plate.x1 + 0.5, plate.y2)
        pad = dev.rect(cell, "m3", mx - MIM_PAD - 0.9, plate.y1, mx - MIM_PAD, plate.y2)
        dev.cut_array(cell, "via3", pad, 0.2, 0.2, 0.09)
        plan.pins.append(Pin(capacitor.nodes[0], pad.cx, pad.y1, "down", "m3", 0.5))
        plan.pins.append(Pin(capacitor.nodes[1], tab.cx, tab.y1, "down", "m3", 2.0))
        drawn[capacitor.name] = side
        x = tab.x2
        top = max(top, my + side + 0.14)

    plan.x2 = x
    plan.top = dev.snap(top)
    plan.drawn = drawn
    return plan


# ASSEMBLY
def channel_nets(pins):
    nets = []
    for pin in sorted(pins, key=lambda p: p.x):
        if pin.net not in nets:
            nets.append(pin.net)
    return nets


def check_drawn(devices, plans):
    drawn = {}
    for plan in plans:
        for device, width in plan.drawn.items():
            drawn[device] = drawn.get(device, 0.0) + width
    missing = sorted(set(devices) - set(drawn))
    if missing:
        raise LayoutError(f"the floorplan has no place for {', '.join(missing)}")
    for name, device in devices.items():
        if device.model in (NFET, PFET) and abs(drawn[name] - device.w) > 1e-6:
            raise LayoutError(f"{name}: drew w={drawn[name]:g} for w={device.w:g}")


def draw(layout, netlist=NETLIST, name=CELL, labels=False, floorplan=FLOORPLAN, passives=None, ports=None,
         cell_name=None, wide=("avdd", "avss"), probes=()):
    """Draws a block of device rows into a new cell and returns it with each port's pin (metal, Rect).

    Another block is drawn the same way from its own floorplan. passives names the resistor
    and MIMs of the passive row when the netlist holds devices left to the caller, ports the
    nets that leave at the lower edge, wide the nets whose trunk is as wide as a supply's, and
    probes the inner nets that get a label of their own on their trunk column (or their only
    track), so an extracted netlist keeps their names.
    """
    subckt_ports, devices = read_netlist(netlist, name)
    if passives is not None:
        placed = {device for row in floorplan for _, groups in row[3]
                  for group in groups for device in group} | set(passives)
        missing = sorted(placed - set(devices))
        if missing:
            raise LayoutError(f"devices missing from the netlist: {', '.join(missing)}")
        devices = {key: device for key, device in devices.items() if key in placed}
    ports = subckt_ports if ports is None else ports
    cell_name = cell_name or name
    top = layout.create_cell(cell_name)
    plans = []
    for row, kind, dummies, segments, *options in floorplan:
        limits = options[0] if options else {}
        if not isinstance(limits, dict):
            raise LayoutError(f"row {row}: finger limits must be a dict of fewest and widest")
        unknown = set(limits) - {"fewest", "widest"}
        if unknown:
            raise LayoutError(f"row {row}: unknown finger limits {', '.join(sorted(unknown))}")

        def fingers(parts=1):
            return row_fingers(kind, segments, devices, dummies, parts, **limits)

        parts = fingers()
        while max(row_length(built, dummies) for built in parts) > ROW_LENGTH and len(parts[0][0][2]) > 2:
            parts = fingers(len(parts) + 2 - len(parts) % 2)
        for index, built in enumerate(parts):
            label = f"{row}_{index + 1}" if len(parts) > 1 else row
            plans.append(draw_transistor_row(layout, cell_name, label, kind, dummies, built))
    plans.append(draw_passive_row(layout, cell_name, devices))
    check_drawn(devices, plans)

    # channels: the lower row's sources and drains come up, the upper row's gates come down
    y = 0.0
    tracks = []
    for index in range(len(plans) + 1):
        lower = plans[index - 1] if index else None
        upper = plans[index] if index < len(plans) else None
        rising = channel_nets([p for p in lower.pins if p.side == "up"]) if lower else []
        falling = channel_nets([p for p in upper.pins if p.side == "down"]) if upper else []
        height = (len(rising) + len(falling)) * TRACK_PITCH - (TRACK_PITCH - TRACK) + 2 * CHANNEL_MARGIN
        if lower and upper:
            kinds = (lower.top_kind, upper.bottom_kind)
            if kinds not in EDGE_GAP:
                raise LayoutError(f"no clearance known from a {kinds[0]} row to a {kinds[1]} row")
            height = max(height, EDGE_GAP[kinds] + lower.above + upper.below)
        for k, net in enumerate(rising + falling):
            row, side = (lower, "up") if k < len(rising) else (upper, "down")
            pins = [p for p in row.pins if p.side == side and p.net == net]
            tracks.append((net, dev.snap(y + CHANNEL_MARGIN + k * TRACK_PITCH), row, pins))
        y = dev.snap(y + height)
        if upper:
            upper.offset = dev.snap(y - upper.bottom)
            y = dev.snap(upper.offset + upper.top)
    height = y

    # trunk: an m3 column for every port and for every net with more than one track
    count = {}
    for net, _, _, _ in tracks:
        count[net] = count.get(net, 0) + 1
    unreached = [port for port in ports if port not in count]
    if unreached:
        raise LayoutError(f"ports reach no device: {', '.join(unreached)}")
    trunk = list(ports) + sorted(net for net, n in count.items() if n > 1 and net not in ports)
    columns = {}
    x = 0.5
    for net in trunk:
        width = SUPPLY_WIDTH if net in wide else TRUNK_WIDTH
        columns[net] = (dev.snap(x), dev.snap(x + width))
        x += width + TRUNK_SPACE
    origin = dev.snap(x + TRUNK_CLEARANCE)

    for plan in plans:
        shift = db.Trans(db.Vector(dev.dbu(origin), dev.dbu(plan.offset)))
        top.insert(db.CellInstArray(plan.cell.cell_index(), shift))

    # tracks, pin columns and vias
    reach = {}
    lone = {}
    for net, ty, row, pins in tracks:
        xs = [origin + pin.x for pin in pins]
        x1, x2 = min(xs) - 0.3, max(xs) + 0.3
        if net in columns:
            cx = (columns[net][0] + columns[net][1]) / 2
            x1 = cx - 0.3
            dev.via(top, cx, ty + TRACK / 2, "m2", "m3")
            low, high = reach.get(net, (ty, ty + TRACK))
            reach[net] = (min(low, ty), max(high, ty + TRACK))
        lone[net] = dev.rect(top, "m2", x1, ty, x2, ty + TRACK)
        for pin in pins:
            px = origin + pin.x
            start = row.offset + pin.start
            end = ty + TRACK if pin.side == "up" else ty
            dev.rect(top, pin.layer, px - pin.width / 2, min(start, end), px + pin.width / 2, max(start, end))
            dev.via(top, px, ty + TRACK / 2, "m1" if pin.layer == "m1" else "m2", "m2" if pin.layer == "m1" else "m3")

    pins = {}
    for net, (x1, x2) in columns.items():
        low, high = reach[net]
        if net in ports:
            low = 0.0
            pins[net] = ("m3", dev.Rect(x1, 0.0, x2, PORT_PIN))
        dev.rect(top, "m3", x1, low, x2, high)

    draw_wells(top, plans, origin)
    if labels:
        for net, (metal, area) in pins.items():
            dev.label(top, metal, area.cx, area.cy, net, area)

    # inner nets named on their trunk column, or on their one track
    for net in probes:
        if net in ports or net not in count:
            raise LayoutError(f"{net} is no inner net of {name}")
        if net in columns:
            x1, x2 = columns[net]
            low, _ = reach[net]
            dev.label(top, "m3", (x1 + x2) / 2, low + TRACK / 2, net)
        else:
            track = lone[net]
            dev.label(top, "m2", track.cx, track.cy, net)
    return top, pins


def draw_wells(top, plans, origin):
    def placed(box, plan):
        return box.moved(origin, plan.offset)

    # shared avdd well over the p rows and the deep n-well ring, with the p-wells cut out
    nwell = db.Region()
    holes = db.Region()
    for index, plan in enumerate(plans):
        for hole in plan.holes:
            holes.insert(placed(hole, plan).box())
        if plan.ring is not None:
            nwell.insert(placed(plan.ring, plan).box())
            dev.fill(top, "dnwell", placed(plan.dnwell, plan))
        if not plan.avdd:
            continue
        below = plans[index - 1] if index else None
        above = plans[index + 1] if index + 1 < len(plans) else None
        y1 = plan.offset + plan.bottom
        if below is not None and below.avdd:
            y1 = below.offset + below.top
        elif below is not None and below.ring is not None:
            y1 = placed(below.ring, below).y2 - 1.0
        y2 = plan.offset + plan.top + plan.above
        if above is not None and above.avdd:
            y2 = above.offset + above.bottom
        nwell.insert(dev.Rect(origin + plan.x1 - AVDD_WELL_MARGIN, y1,
                              origin + plan.x2 + AVDD_WELL_MARGIN, y2).box())
    nwell.merge()
    top.shapes(dev.layer_index(top, "nwell")).insert(nwell - holes)

    # thick-oxide marker over every transistor row and its wells, not over the passives
    rows = [plan for plan in plans if plan.name != "passive"]
    marker = union_box([dev.Rect(origin + plan.x1, plan.offset + plan.bottom - plan.below,
                                 origin + plan.x2, plan.offset + plan.top + plan.above) for plan in rows])
    dev.fill(top, "hvi", marker.grown(1.0))


def main():
    parser = argparse.ArgumentParser(description="Writes the moccii_feedback layout with its ports labelled.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"))
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout, Path(args.netlist), CELL, labels=True)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    box = dev.bounding(cell)
    print(f"{CELL}: {box.width:.2f} x {box.height:.2f} um, {args.out}")
    for net, (metal, area) in pins.items():
        print(f"  {net:6s} {metal} {area}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"conveyor: {error}")
