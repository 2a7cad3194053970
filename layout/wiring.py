import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reduce

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_pr__"
TOP = "hammer_pole"

# NETS OF INTEREST AND BUDGETS (fF)
INTEREST = ["sum", "node1", "node2", "node3", "hold", "quiet", "iin", "iout", "iout_bp", "iout_br", "iout_hp", "agnd"]
WIRE_LOAD_NETS = ["sum", "node1", "node2", "node3", "iin", "iout", "iout_bp", "iout_br", "iout_hp", "agnd"]
BUDGETS = {"sum": 500.0, "node1": 200.0, "node2": 200.0, "node3": 200.0}


class WiringError(Exception):
    pass


@dataclass
class Netlist:
    cell: str
    ports: list
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)   # (net, net, fF)
    instances: list = field(default_factory=list)    # (name, nets, cell)


# READING

def logical_lines(path):
    """Lines of a netlist with their continuations joined, comments left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None
    try:
        lines = reduce.logical_lines(text)
    except reduce.ReduceError as error:
        raise WiringError(f"{path}: {error}") from None
    return [(number, line) for number, line in lines if not line.startswith("*")]


def capacitance_ff(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WiringError(f"{where}: '{text}' is not a capacitance in farads") from None
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: capacitance {text} is negative or not finite")
    return value * 1e15


def read(path, cell=None, capacitors=True):
    """One subcircuit: its ports, instances and, where allowed, wiring capacitors 'Cname net net farads'."""
    netlist = None
    ended = False
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()

        # CARDS
        if head == ".subckt":
            if netlist is not None or len(tokens) < 2:
                raise WiringError(f"{where}: a second or unnamed .subckt")
            if cell is not None and tokens[1].lower() != cell:
                raise WiringError(f"{where}: .subckt {tokens[1]}, not {cell}")
            ports = [port.lower() for port in tokens[2:] if "=" not in port]
            netlist = Netlist(tokens[1].lower(), ports, set(ports))
            continue
        if head == ".ends":
            if netlist is None or ended:
                raise WiringError(f"{where}: .ends with no open .subckt")
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if netlist is None or ended:
            raise WiringError(f"{where}: line outside the subcircuit: {line}")

        # WIRING CAPACITORS
        if head.startswith("c") and capacitors:
            if len(tokens) != 4:
                raise WiringError(f"{where}: capacitor not of the form 'Cname net net value': {line}")
            first, second = tokens[1].lower(), tokens[2].lower()
            if first == second:
                raise WiringError(f"{where}: capacitor with both plates on {first}")
            netlist.capacitors.append((first, second, capacitance_ff(tokens[3], where)))
            netlist.nets.update((first, second))
            continue

        # INSTANCES
        positional = [token for token in tokens if "=" not in token]
        if head[0] != "x" or len(positional) < 3:
            raise WiringError(f"{where}: cannot read the line: {line}")
        nets = [net.lower() for net in positional[1:-1]]
        netlist.instances.append((positional[0].lower(), nets, positional[-1].lower()))
        netlist.nets.update(nets)

    if netlist is None:
        raise WiringError(f"{path}: no .subckt")
    if not ended:
        raise WiringError(f"{path}: .subckt {netlist.cell} has no .ends")
    return netlist


# LEAVES IN THE SCHEMATIC'S NAMES

def leaf_capacitors(schematic, leaves):
    """The leaves' own wiring capacitors, each on the nets it lands on in the flat macro.

    A leaf's port takes the net of the instance's pin and its inner net n becomes instance_n. A
    capacitor between two ports that the schematic joins (moccii's Y and Z- on hold) lands on one net
    and is left out, as the macro's extraction has no such capacitor.
    """
    placed = []
    cells = {}
    for name, nets, cell in schematic.instances:
        if cell.startswith(KIT):
            continue
        if cell not in cells:
            path = Path(leaves) / f"{cell}.spice"
            if not path.is_file():
                raise WiringError(f"no reduced netlist {path} for instance {name} of {cell}")
            cells[cell] = read(path, cell)
        leaf = cells[cell]
        if len(nets) != len(leaf.ports):
            raise WiringError(f"instance {name} has {len(nets)} nets, {cell} has {len(leaf.ports)} ports")
        on_pin = dict(zip(leaf.ports, nets))
        for first, second, value in leaf.capacitors:
            first, second = (on_pin.get(net, f"{name}_{net}") for net in (first, second))
            if first != second:
                placed.append((first, second, value))
    return placed


def by_net(capacitors):
    """Each net's capacitance to every other net."""
    coupling = {}
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            coupling.setdefault(net, {})
            coupling[net][other] = coupling[net].get(other, 0.0) + value
    return coupling


# MEASUREMENT

@dataclass
class Wiring:
    nets: list        # top-level nets, those of interest first
    macro: dict       # net -> {other net: fF}
    leaves: dict

    def total(self, part, net):
        return sum(part.get(net, {}).values())

    def row(self, net):
        macro, leaves = self.total(self.macro, net), self.total(self.leaves, net)
        return macro, leaves, macro - leaves

    def others(self, net):
        """Every net coupled to this one in the macro or in a leaf, the largest top-level part first."""
        rows = []
        for other in set(self.macro.get(net, {})) | set(self.leaves.get(net, {})):
            macro = self.macro.get(net, {}).get(other, 0.0)
            leaves = self.leaves.get(net, {}).get(other, 0.0)
            rows.append((other, macro, leaves, macro - leaves))
        return sorted(rows, key=lambda row: (-row[3], row[0]))


def measure(macro_path, leaves, schematic_path):
    macro = read(macro_path, TOP)
    schematic = read(schematic_path, TOP, capacitors=False)
    placed = leaf_capacitors(schematic, leaves)

    missing = [net for net in INTEREST if net not in macro.nets]
    if missing:
        raise WiringError(f"{macro_path}: no net {', '.join(missing)}")

    # A net named after a leaf instance and an underscore is that instance's inner net.
    prefixes = tuple(f"{name}_" for name, _, cell in schematic.instances if not cell.startswith(KIT))
    top = sorted(net for net in macro.nets if not net.startswith(prefixes) and net not in INTEREST)
    return Wiring(INTEREST + top, by_net(macro.capacitors), by_net(placed))


# REPORT

def report(wiring, macro_path):
    lines = [f"Wiring capacitance of {macro_path}, every capacitor on the net (fF)",
             f"{'net':<14}{'macro':>10}{'leaves':>10}{'top level':>11}  budget"]
    for net in wiring.nets:
        macro, leaves, added = wiring.row(net)
        budget = ""
        if net in BUDGETS:
            budget = f"at most {BUDGETS[net]:g}, {'met' if added <= BUDGETS[net] else 'missed'}"
        lines.append(f"{net:<14}{macro:>10.2f}{leaves:>10.2f}{added:>11.2f}  {budget}".rstrip())

    lines += ["", "Wire-load nets, part to each other net (fF)",
              f"{'net':<14}{'other':<24}{'macro':>10}{'leaves':>10}{'top level':>11}"]
    for net in WIRE_LOAD_NETS:
        for other, macro, leaves, added in wiring.others(net):
            lines.append(f"{net:<14}{other:<24}{macro:>10.2f}{leaves:>10.2f}{added:>11.2f}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="capacitance that the macro's top-level wiring adds to each net")
    parser.add_argument("macro", help="reduced extraction of the whole macro (flat .subckt hammer_pole)")
    parser.add_argument("--leaves", default=str(ROOT / "build" / "reduced"), help="folder of the leaves' reduced netlists")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "hammer_pole.spice"))
    options = parser.parse_args(arguments)
    try:
        wiring = measure(options.macro, options.leaves, options.schematic)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(wiring, options.macro)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
