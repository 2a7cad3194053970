import sys
from pathlib import Path

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
TRANSISTOR_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}
MIM_PARAMETERS = {"w", "l"}


class ReduceError(Exception):
    pass


def is_transistor(model):
    return model.startswith("sky130_fd_pr__") and "fet_" in model


def is_resistor(model):
    return model.startswith("sky130_fd_pr__res_")


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise ReduceError(f"line {number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


# SPICE scale suffixes, as Magic writes a large junction (ps=6.2388k)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number_of(text, where):
    try:
        return float(text)
    except ValueError:
        pass
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    raise ReduceError(f"{where}: '{text}' is not a number")


def split_instance(tokens, where):
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in parameters:
                raise ReduceError(f"{where}: cannot read parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise ReduceError(f"{where}: net or model '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise ReduceError(f"{where}: instance with no nets or no model")
    return positional[0], positional[1:-1], positional[-1], parameters


def sizes(parameters, wanted, name, where):
    missing = sorted(key for key in wanted if key not in parameters)
    if missing:
        raise ReduceError(f"{where}: {name} has no {', '.join(missing)}")
    extra = sorted(key for key in parameters if key not in wanted)
    if extra:
        raise ReduceError(f"{where}: {name} carries unexpected {', '.join(extra)}")
    return {key: number_of(parameters[key], where) for key in wanted}


class Group:
    def __init__(self, name, nets, model, text, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.text = text
        self.width = parameters["w"]
        self.length = parameters["l"]
        self.count = 0
        self.totals = {}

    def add(self, values):
        self.count += 1
        for key, value in values.items():
            self.totals[key] = self.totals.get(key, 0.0) + value

    def mean(self, key):
        return format(self.totals[key] / self.count, ".8g")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReduceError(f"cannot read {path}: {error.strerror}") from None

    cell = None
    ports = None
    ended = False
    body = []
    groups = {}
    counts = {"transistors": 0, "mims": 0, "dummies": 0, "capacitors": 0}

    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()

        # COMMENTS AND CARDS
        if line.startswith("*"):
            continue
        if head == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise ReduceError(f"{where}: a second or unnamed .subckt")
            cell, ports = tokens[1], line
            continue
        if head == ".ends":
            if cell is None or ended:
                raise ReduceError(f"{where}: .ends with no open .subckt")
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if head.startswith("."):
            raise ReduceError(f"{where}: unexpected card: {line}")
        if cell is None or ended:
            raise ReduceError(f"{where}: line outside the subcircuit: {line}")

        # WIRING CAPACITORS
        if head.startswith("c"):
            if len(tokens) != 4:
                raise ReduceError(f"{where}: capacitor not of the form 'Cname net net value': {line}")
            number_of(tokens[3], where)
            counts["capacitors"] += 1
            body.append(line)
            continue

        if not head.startswith("x"):
            raise ReduceError(f"{where}: unknown element letter '{tokens[0][0]}': {line}")

        # KIT DEVICES
        name, nets, model, parameters = split_instance(tokens, where)
        if is_resistor(model):
            body.append(line)
            continue

        if is_transistor(model):
            if len(nets) != 4:
                raise ReduceError(f"{where}: transistor {name} has {len(nets)} nets, not 4")
            values = sizes(parameters, TRANSISTOR_PARAMETERS, name, where)
            counts["transistors"] += 1
            drain, gate, source, bulk = nets
            if drain == gate == source == bulk:
                counts["dummies"] += 1
                continue
            key = ("mos", model, values["w"], values["l"], gate, bulk, frozenset((drain, source)))
            if key not in groups:
                groups[key] = Group(name, nets, model, line, parameters)
                body.append(groups[key])
            group = groups[key]

            # A finger drawn the other way round gives its drain area to the group's source.
            if drain != group.nets[0]:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            group.add(values)
            continue

        if model in MIM_MODELS:
            if len(nets) != 2:
                raise ReduceError(f"{where}: MIM unit {name} has {len(nets)} plates, not 2")
            values = sizes(parameters, MIM_PARAMETERS, name, where)
            counts["mims"] += 1
            key = ("mim", model, values["w"], values["l"], nets[0], nets[1])
            if key not in groups:
                groups[key] = Group(name, nets, model, line, parameters)
                body.append(groups[key])
            groups[key].add({})
            continue

        raise ReduceError(f"{where}: unknown device model '{model}': {line}")

    if cell is None:
        raise ReduceError(f"{path}: no .subckt")
    if not ended:
        raise ReduceError(f"{path}: .subckt {cell} has no .ends")
    if not body:
        raise ReduceError(f"{path}: .subckt {cell} is empty")
    return cell, ports, body, counts


def device_line(group):
    if group.count == 1:
        return group.text
    nets = " ".join(group.nets)
    if is_transistor(group.model):
        junctions = " ".join(f"{key}={group.mean(key)}" for key in ("ad", "pd", "as", "ps"))
        return (f"{group.name} {nets} {group.model} {junctions} w={group.width} l={group.length} "
                f"m={group.count} mult={group.count}")
    return f"{group.name} {nets} {group.model} l={group.length} w={group.width} m={group.count} mf={group.count}"


def reduce(source, target):
    cell, ports, body, counts = read(source)
    devices = [item for item in body if isinstance(item, Group)]
    lines = [f"* {cell}, reduced by layout/reduce.py from Magic's extraction {source}", ports]
    lines += [device_line(item) if isinstance(item, Group) else item for item in body]
    lines.append(f".ends {cell}")

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")

    transistors = sum(is_transistor(group.model) for group in devices)
    mims = len(devices) - transistors
    return (f"{cell}: {counts['transistors']} transistors to {transistors}, "
            f"{counts['mims']} MIM units to {mims}, {counts['capacitors']} wiring capacitors kept")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    try:
        print(reduce(*arguments))
    except ReduceError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
