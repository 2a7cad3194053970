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

BENCH_FILES = sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "benches" / "frontend.spice"]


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
        "filter noise": noise_filter.DECK,
    }


def test_python_decks_name_no_net_after_a_cell(tmp_path):
    for name, text in python_decks(tmp_path).items():
        assert net_misuses(text) == [], name
