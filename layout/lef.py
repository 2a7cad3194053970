LAYER_NAMES = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
USES = {"avdd": "POWER", "avss": "GROUND"}


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def box(area, origin):
    return (f"RECT {number(area.x1 - origin.x1)} {number(area.y1 - origin.y1)} "
            f"{number(area.x2 - origin.x1)} {number(area.y2 - origin.y1)} ;")


def macro(name, boundary, pins, blocked, direction, gate_area=None):
    """LEF abstract of a block: pins as (net, metal, Rect), obstructions as {metal: [Rect]}, each pin's
    direction from direction[net] and the gate area that a pin reaches from gate_area[net], where known.
    Coordinates are taken from the boundary's corner."""
    if not pins:
        raise ValueError(f"{name}: no pins")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(boundary.width)} BY {number(boundary.height)} ;", "  SYMMETRY X Y ;"]
    for net, metal, area in pins:
        if metal not in LAYER_NAMES:
            raise ValueError(f"{name}: pin {net} is on {metal}, which has no LEF layer")
        if area.x1 < boundary.x1 or area.y1 < boundary.y1 or area.x2 > boundary.x2 or area.y2 > boundary.y2:
            raise ValueError(f"{name}: pin {net} lies outside the boundary")
        if net not in direction:
            raise ValueError(f"{name}: pin {net} has no direction")
        lines += [f"  PIN {net}", f"    DIRECTION {direction[net]} ;", f"    USE {USES.get(net, 'SIGNAL')} ;"]
        if gate_area and gate_area.get(net):
            lines.append(f"    ANTENNAGATEAREA {number(gate_area[net])} LAYER {LAYER_NAMES[metal]} ;")
        lines += ["    PORT", f"      LAYER {LAYER_NAMES[metal]} ;", f"        {box(area, boundary)}", "    END",
                  f"  END {net}"]
    lines.append("  OBS")
    for metal, areas in blocked.items():
        if metal not in LAYER_NAMES:
            raise ValueError(f"{name}: an obstruction on {metal}, which has no LEF layer")
        lines.append(f"    LAYER {LAYER_NAMES[metal]} ;")
        lines += [f"      {box(area, boundary)}" for area in areas]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
