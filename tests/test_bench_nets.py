import re
import tomllib
from pathlib import Path

import pytest

from benches import blocks, noise, noise_filter
from simulation import deck, operating_points as ops

ROOT = Path(__file__).resolve().parent.parent

# The sign-off reads an instance line that carries a drawn cell's name as an instance of that cell
# and renames the probes below it, so no bench net may take such a name.
CONFIG = tomllib.loads((ROOT / "signoff" / "hammer_pole.toml").read_text())
CELLS = set(CONFIG["library"]["cells"]) | {cell["name"] for cell in CONFIG["cell"]}
PROBE = re.compile(r"\b[vi]\(\s*([^)\s]+)\s*\)", re.IGNORECASE)


def net_misuses(text, cells=CELLS):
    """Lines of a deck where a net or a probe takes one of the cells' names."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split(";")[0].strip()
        if not body or body.startswith(("*", ".include", ".lib", ".subckt", ".ends", ".end", ".param", ".temp")):
            continue
        tokens = [token for token in body.split() if "=" not in token]
        if body[0].isalpha() and not body.startswith("."):
            nodes = tokens[1:-1] if body[0] in "xX" else tokens[1:]
            if any(node.lower() in cells for node in nodes):
                found.append((number, line))
                continue
        if any(probe.lower() in cells for probe in PROBE.findall(body)):
            found.append((number, line))
    return found


def subckt_ports(text, cells=CELLS):
    """Ports of the subcircuits a deck defines that take one of the cells' names."""
    return [(name, port) for name, ports in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
            for port in ports.split() if "=" not in port and port.lower() in cells]


# KNOWN ANSWERS

@pytest.mark.parametrize("line", [
    "xdut avdd 0 iin iout iout_bp iout_br iout_hp agnd trim4 trim3 trim2 trim1 trim0 hammer_pole",
    "xadc adc agnd avdd_adc 0 adc_input",
    "xrx xload agnd avss res_50k",
    "vagnd agnd 0 {vdd*k}",
    "let dx[0] = abs(v(xdut.xint1.x) - v(agnd))",
    "xagnd avdd 0 iba agnd agnd",
    "iload bias 0 dc 0",
])
def test_a_net_named_after_a_cell_is_found(line):
    assert net_misuses(line) == [(1, line)]


@pytest.mark.parametrize("line", [
    "xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole",
    "xagnd avdd 0 iba analog_ground agnd",
    "xbias avdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 iba bias",
    "save v(analog_ground) v(xdut.xagnd.reference)",
    "* the buffer sets agnd",
    ".include $ROOT/cells/agnd.spice",
    "let agnd_v = v(analog_ground)",
])
def test_a_cell_as_its_own_subcircuit_is_not_a_net(line):
    assert net_misuses(line) == []


def test_a_port_named_after_a_cell_is_found():
    assert subckt_ports(".subckt adc_input in agnd avdd_adc avss tie=0\n.ends\n") == [("adc_input", "agnd")]


def test_cells_come_from_the_configuration():
    assert {"agnd", "bias", "moccii", "moccii_input", "moccii_feedback", "moccii_tap", "moccii_lowpass",
            "integrator_1", "integrator_2", "integrator_3", "res_50k"} <= CELLS


# EVERY BENCH

BENCH_FILES = sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "benches" / "frontend.spice",
                                                         ROOT / "benches" / "wire_loads.spice"]


@pytest.mark.parametrize("path", BENCH_FILES, ids=lambda path: path.name)
def test_bench_deck_names_no_net_after_a_cell(path):
    text = path.read_text()
    assert net_misuses(text) == []
    assert subckt_ports(text) == []


def python_decks(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {
        "filter operating points": ops.filter_deck(header, netlist, deck.cell_includes(netlist), 27),
        "filter ac": deck._ac_deck(16, 27, header, netlist, "ac", list(deck.OUTPUTS), fine=True),
        "block preamble": blocks.PREAMBLE,
        "conveyor block": blocks.CONVEYOR + blocks.NODE_LEVELS + blocks.PIN_LEVELS + blocks.Z_RUN,
        "conveyor levels": "\n".join(f"let level = {expression}" for expression in blocks.Z_LEVEL.values()),
        "two-terminal block": blocks.TWO_TERMINAL,
        "integrator block": blocks.INTEGRATOR + blocks.ONE_CODE,
        "noise blocks": noise.DECK,
        "filter noise": noise_filter.filter_deck(16, 27, header, netlist, "noise.txt"),
    }


def test_python_decks_name_no_net_after_a_cell(tmp_path):
    for name, text in python_decks(tmp_path).items():
        assert net_misuses(text) == [], name


# WIRE LOADS ON THE SCHEMATIC FILTER
# The estimated wire loads sit outside the schematic, which LVS compares with the layout, and
# each bench of the schematic filter connects them to xdut's inner nets by hierarchical name.
SCHEMATIC = (ROOT / "cells" / "hammer_pole.spice").read_text()
WIRE_LOADS = (ROOT / "benches" / "wire_loads.spice").read_text()
INNER_NET = re.compile(r"\bxdut\.([A-Za-z0-9_]+)\b(?!\.)", re.IGNORECASE)


def instances(text, cell):
    """Name and nets of every instance of a subcircuit in a deck."""
    found = []
    for line in text.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 2 and tokens[0][0] in "xX" and tokens[-1].lower() == cell:
            found.append((tokens[0].lower(), tokens[1:-1]))
    return found


def subckt(text, cell):
    """Ports and element lines of one subcircuit."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {cell}"
    ports = [port for port in match.group(1).split() if "=" not in port]
    lines = [line.strip() for line in match.group(2).splitlines() if line.strip() and not line.strip().startswith("*")]
    return ports, lines


def schematic_nets(text=SCHEMATIC):
    ports, lines = subckt(text, "hammer_pole")
    nets = set(ports)
    for line in lines:
        tokens = [token for token in line.split() if "=" not in token]
        nets.update(tokens[1:-1] if line[0] in "xX" else tokens[1:3])
    return nets


def wire_load_misses(text):
    """What a deck holding the schematic filter lacks or misnames in its wire loads."""
    filters = instances(text, "hammer_pole")
    if not filters:
        return []
    pins, _ = subckt(SCHEMATIC, "hammer_pole")
    ports, _ = subckt(WIRE_LOADS, "wire_loads")
    nets = schematic_nets()
    misses = []
    if not re.search(r"^\.include\s+\S*benches/wire_loads\.spice\s*$", text, re.MULTILINE):
        misses.append("no include of benches/wire_loads.spice")
    loads = instances(text, "wire_loads")
    if len(filters) != 1 or filters[0][0] != "xdut" or len(loads) != 1:
        return misses + [f"filters {filters} with wire loads {loads}"]
    on_pin = dict(zip(pins, filters[0][1]))
    for port, net in zip(ports, loads[0][1]):
        inner = "agnd" if port == "analog_ground" else port
        wanted = on_pin.get(inner, f"xdut.{inner}")
        if net != wanted or inner not in nets:
            misses.append(f"wire load port {port} on {net}, not {wanted}")
    if len(loads[0][1]) != len(ports):
        misses.append(f"wire loads with {len(loads[0][1])} nets for {len(ports)} ports")
    for name in INNER_NET.findall(text):
        if name not in nets:
            misses.append(f"xdut.{name} is no net of the schematic")
    return misses


FILTER_DECKS = [path for path in BENCH_FILES if instances(path.read_text(), "hammer_pole")]


def test_every_filter_bench_is_found():
    assert len(FILTER_DECKS) >= 11


@pytest.mark.parametrize("path", FILTER_DECKS, ids=lambda path: path.name)
def test_bench_deck_loads_the_schematic_wiring(path):
    assert wire_load_misses(path.read_text()) == []


def test_python_decks_load_the_schematic_wiring(tmp_path):
    decks = {name: text for name, text in python_decks(tmp_path).items() if instances(text, "hammer_pole")}
    assert set(decks) == {"filter operating points", "filter ac", "filter noise"}
    for name, text in decks.items():
        assert wire_load_misses(text) == [], name


def ideal_elements(text):
    _, lines = subckt(text, "hammer_pole")
    return [line for line in lines if line[0] in "cCrRlL"]


def test_schematic_holds_no_ideal_element():
    assert ideal_elements(SCHEMATIC) == []


def test_wire_loads_are_capacitors_to_avss():
    ports, lines = subckt(WIRE_LOADS, "wire_loads")
    assert ports[-1] == "avss"
    assert lines and all(line[0] in "cC" and line.split()[2] == "avss" and line.split()[1] in ports for line in lines)


# KNOWN ANSWERS OF THE WIRE-LOAD CHECK

GOOD = """.include $ROOT/cells/hammer_pole.spice
.include $ROOT/benches/wire_loads.spice
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
xwires xdut.sum xdut.node1 xdut.node2 xdut.node3 iin iout iout_bp iout_br iout_hp analog_ground 0 wire_loads
save v(xdut.node1) v(xdut.xint1.x)
"""


def test_a_complete_deck_misses_nothing():
    assert wire_load_misses(GOOD) == []


@pytest.mark.parametrize("old, new", [
    (".include $ROOT/benches/wire_loads.spice\n", ""),
    ("xdut.node1 xdut.node2", "xdut.node2 xdut.node1"),
    ("xdut.sum", "sum"),
    ("xdut.node3 iin", "xdut.node3 xdut.iin"),
    ("iout_hp analog_ground 0 wire_loads", "iout_hp analog_ground wire_loads"),
    ("v(xdut.node1)", "v(xdut.node4)"),
    ("xwires xdut.sum", "* xwires xdut.sum"),
], ids=["no include", "swapped nodes", "top-level net", "pin by inner name", "short", "unknown inner net", "no instance"])
def test_a_wrong_deck_is_found(old, new):
    assert GOOD.count(old) == 1
    assert wire_load_misses(GOOD.replace(old, new)) != []


@pytest.mark.parametrize("line", ["cwire_sum sum avss 0.3p", "Rtest node1 agnd 1k"])
def test_an_ideal_element_in_the_schematic_is_found(line):
    assert ideal_elements(SCHEMATIC.replace(".ends hammer_pole", f"{line}\n.ends hammer_pole")) == [line]
