import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import conveyor
from bank import BUS_WIDTH, PITCH, TRACK_WIDTH, bus_y, centred_map, draw_bank, read_netlist, track_x, unit_counts
from devices import RESISTOR_HEAD, Rect, dbu, label, poly_resistor, rect, series_resistor, series_strip, snap, via

ROOT = Path(__file__).resolve().parent.parent

CONVEYOR_GAP = 17.0       # from the array's right edge to the conveyor's origin
CONVEYOR_Y = 0.0

# RESISTOR: the 8 straight segments of res_50k, with a dummy strip at each side
SEGMENTS = 8
SEGMENT_GAP = 1.0
RESISTOR_OFFSET = 14.0    # from the conveyor's origin
RESISTOR_TOP = -8.0       # top of the upper heads

# PHASE LEAD: one straight res_high_po along the bank bus, between the array and the conveyor
LEAD = "sky130_fd_pr__res_high_po"
LEAD_GAP = 2.0            # from the in head to the conveyor's Y pin
LEAD_TOP = -1.8           # upper edge of the strip, clear of the plate tabs above
LEAD_CLEARANCE = 0.3      # heads to the agnd bus below and to the array's last track

# EDGE PINS
PIN_HEIGHT = 1.0
HOLD_DROP = 2.0           # from the hold bus's end, clear of the lead's heads


def draw_resistor(cell, x, width, body):
    """Segments in series, both ends at the top; returns (first end, last end) and the dummies' heads."""
    chain, dummies = series_strip(cell, x, RESISTOR_TOP, width, body, SEGMENTS, SEGMENT_GAP)
    return chain[0][1], chain[-1][1], dummies


def bank_net(devices):
    """The net of the fixed units and on switches: the node itself, or the lead's far end.

    Stops unless the node carries only the conveyor's Y and the lead, or, with no lead, the bank.
    """
    if devices["xconveyor"][0][0] != "in":
        raise ValueError("xconveyor's Y is not on in")
    net = "in"
    if "xlead" in devices:
        nodes, _ = devices["xlead"]
        if nodes != ["in", "bank", "avss", LEAD]:
            raise ValueError(f"xlead is {' '.join(nodes)}, the layout draws {LEAD} from in to bank")
        net = "bank"
        on_node = sorted(name for name, (nodes, _) in devices.items() if "in" in nodes)
        if on_node != ["xconveyor", "xlead"]:
            raise ValueError(f"in carries {', '.join(on_node)}, the layout joins only xconveyor and xlead")
    units = [name for name in devices if name.startswith(("xcf", "xon"))]
    for name in units:
        nodes, _ = devices[name]
        terminal = nodes[1] if name.startswith("xcf") else nodes[2]
        if terminal != net:
            raise ValueError(f"{name} sits on {terminal}, the layout draws it on {net}")
    return net


def draw_lead(layout, name, top, width, length, right):
    """The lead resistor as one straight strip along the buses, its poly ending at x = right.

    It is drawn upright in a cell of its own and placed turned a quarter, so the low head sits
    on the left. Returns the metal 1 of both heads in the top cell (left, right).
    """
    if abs(snap(width) - width) > 1e-6 or abs(snap(length) - length) > 1e-6:
        raise ValueError(f"a {width} x {length} um lead is off the 5 nm grid")
    cell = layout.create_cell(f"{name}_lead")
    heads = poly_resistor(cell, 0, 0, width, length)
    turn = db.Trans(db.Trans.R270, db.Vector(dbu(right - length - RESISTOR_HEAD), dbu(LEAD_TOP)))
    top.insert(db.CellInstArray(cell.cell_index(), turn))
    placed = []
    for head in heads:
        box = head.box().transformed(turn)
        placed.append(Rect(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return placed


def build(name, inner, bit_columns):
    """Draws integrator NAME, its bank planned as inner (the kind of every site inside the
    dummy ring) with each bit's switches under its column of bit_columns, into build/gds/."""
    netlist = ROOT / "cells" / f"{name}.spice"
    devices = read_netlist(netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    columns = max(j for _, j in inner) + 3
    conveyor_x = columns * PITCH + CONVEYOR_GAP
    feedback, feedback_pins = conveyor.draw(layout)
    conveyor_pin = {net: area.moved(conveyor_x, CONVEYOR_Y) for net, (_, area) in feedback_pins.items()}
    top.insert(db.CellInstArray(feedback.cell_index(),
                                db.Trans(db.Vector(round(conveyor_x * 1000), round(CONVEYOR_Y * 1000)))))

    nodes, _ = devices["xr"]
    if nodes != ["x", "agnd", "avss", "res_50k"]:
        raise ValueError(f"xr is {' '.join(nodes)}, the layout draws res_50k from x to agnd")
    segments, width, body = series_resistor(ROOT / "cells" / "res_50k.spice", "res_50k")
    if segments != SEGMENTS:
        raise ValueError(f"res_50k has {segments} segments, the layout draws {SEGMENTS}")
    x_end, agnd_end, dummies = draw_resistor(top, conveyor_x + RESISTOR_OFFSET, width, body)

    # lead resistor: bank bus to its left head, the right head on to the conveyor's Y
    y_pin = conveyor_pin["y"]
    bank_end, in_pin = y_pin.x2, None
    if bank_net(devices) == "bank":
        _, params = devices["xlead"]
        lead_w, lead_l = params["w"], params["l"]
        bank_head, in_head = draw_lead(layout, name, top, lead_w, lead_l, y_pin.x1 - LEAD_GAP)
        if bank_head.y1 > bus_y("bank") - BUS_WIDTH / 2 or bank_head.y2 < bus_y("bank") + BUS_WIDTH / 2:
            raise ValueError(f"a {lead_w} um lead does not cover the bank bus")
        if bank_head.y1 - LEAD_CLEARANCE < bus_y("agnd") + BUS_WIDTH / 2:
            raise ValueError(f"a {lead_w} um lead reaches the agnd bus")
        last_track = (columns - 1) * PITCH + track_x("agnd") + TRACK_WIDTH / 2
        if bank_head.x1 - LEAD_CLEARANCE < last_track:
            raise ValueError(f"a {lead_l} um lead does not fit between the array and the conveyor")
        bank_end = bank_head.cx
        in_pin = rect(top, "m1", in_head.x1, bus_y("bank") - BUS_WIDTH / 2,
                      y_pin.x2, bus_y("bank") + BUS_WIDTH / 2)

    bank, bank_pins = draw_bank(layout, name, netlist, inner, bit_columns,
                                {"bank": bank_end, "agnd": agnd_end.cx + 0.4})
    top.insert(db.CellInstArray(bank.cell_index(), db.Trans()))
    pins = {net: area for net, (_, area) in bank_pins.items()}

    # Y and agnd: conveyor pins down to the bank's buses (Y to the lead's in strip, if any)
    for net, pin in (("bank", y_pin), ("agnd", conveyor_pin["zn"])):
        target = bus_y(net)
        rect(top, "m3", pin.x1, target, pin.x2, pin.y2)
        via(top, pin.cx, target, "m1", "m3")

    # resistor: x from the conveyor, agnd from its bus
    x_pin = conveyor_pin["x"]
    jog = RESISTOR_TOP + 1.0
    rect(top, "m3", x_pin.x1, jog - 0.2, x_pin.x2, x_pin.y2)
    via(top, x_pin.cx, jog, "m2", "m3")
    rect(top, "m2", x_pin.cx - 0.2, jog - 0.2, x_end.cx + 0.2, jog + 0.2)
    rect(top, "m2", x_end.cx - 0.2, x_end.cy, x_end.cx + 0.2, jog + 0.2)
    via(top, x_end.cx, x_end.cy, "m1", "m2")
    rect(top, "m1", agnd_end.cx - 0.4, agnd_end.cy, agnd_end.cx + 0.4, bus_y("agnd") + 0.4)
    for low, high in dummies:
        rect(top, "m1", low.x1, low.y1, low.x2, high.y2)

    # supplies: the bank's tap strips out to the conveyor's pins, avss on to the dummy strips
    left, right = dummies[0][0], dummies[1][0]
    for net, end in (("avdd", conveyor_pin["avdd"].x2), ("avss", left.x2)):
        strip, pin = pins[net], conveyor_pin[net]
        rect(top, "m1", strip.x2 - 1.0, strip.y1, end, strip.y2)
        rect(top, "m3", pin.x1, strip.cy - 0.6, pin.x2, pin.y2)
        via(top, pin.cx, strip.cy, "m1", "m3")
    via(top, left.cx, left.cy, "m1", "m2")
    via(top, right.cx, left.cy, "m1", "m2")
    rect(top, "m2", left.cx, left.cy - 0.2, right.cx, left.cy + 0.2)

    # EDGE PINS
    # Every port leaves on metal 3 at the lower edge, in line with the trim pins, so that the
    # macro's channel meets them all at one height. The conveyor's columns run straight down
    # past the buses and tap strips, and hold drops from its bus beside the array.
    edge = min(area.y1 for net, area in pins.items() if net.startswith("trim"))
    columns = {"in": y_pin, "outp": conveyor_pin["zp1"], "fb": conveyor_pin["zp2"], "agnd": conveyor_pin["zn"],
               "ibias": conveyor_pin["ibias"], "avdd": conveyor_pin["avdd"], "avss": conveyor_pin["avss"]}
    edge_pins = {}
    for net, column in columns.items():
        rect(top, "m3", column.x1, edge, column.x2, column.y2)
        edge_pins[net] = Rect(column.x1, edge, column.x2, edge + PIN_HEIGHT)
    hold_bus = pins["hold"]
    hold_x = hold_bus.x2 - HOLD_DROP
    via(top, hold_x, hold_bus.cy, "m1", "m3")
    rect(top, "m3", hold_x - 0.25, edge, hold_x + 0.25, hold_bus.cy)
    edge_pins["hold"] = Rect(hold_x - 0.25, edge, hold_x + 0.25, edge + PIN_HEIGHT)
    edge_pins.update({net: area for net, area in pins.items() if net.startswith("trim")})

    # port labels
    for net, area in edge_pins.items():
        label(top, "m3", area.cx, area.cy, net, area)

    output = ROOT / "build" / "gds" / f"{name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return top


def build_centred(name, rows, columns, bit_columns):
    """Draws integrator NAME with its netlist's units placed by centred_map in rows x columns."""
    counts = unit_counts(read_netlist(ROOT / "cells" / f"{name}.spice"))
    return build(name, centred_map(rows, columns, counts), bit_columns)
