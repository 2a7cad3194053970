#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import trim
from simulation import spice

MACRO_CONFIG = "signoff/hammer_pole_macro.toml"
CONFIGS = ["signoff/hammer_pole.toml", "signoff/integrator_1.toml", "signoff/integrator_2.toml", "signoff/integrator_3.toml",
           "signoff/bias.toml", "signoff/agnd.toml", "signoff/conveyors.toml", MACRO_CONFIG]
PENDING = "signoff/pending"
OUTPUT = "doc/datasheet.md"
PLOTS = "doc/plots"

# the drawn macro
MACRO = "hammer_pole"
MACRO_LEF = "build/lef/hammer_pole.lef"
MACRO_RUN = "build/signoff/hammer_pole_macro"
MACRO_SCHEMATIC = "cells/hammer_pole.spice"
MACRO_PLOT = "hammer_pole_layout.png"
HEADER = ["row", "where", "value", "unit", "netlist"]
TARGET_KHZ = 50.0
MID_CODE = 16
# The filter model computes every figure of the noise bench and those named model_* elsewhere.
MODEL_BENCHES = {"noise"}

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
STATISTIC = re.compile(r"^(\S+), (\S+) of (\d+) samples$")
CONDITIONS = re.compile(r"^([^\s,=]+)((?: [A-Za-z_]\w*=\S+)*)$")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    locked: bool
    corners: list
    at: dict
    samples: int
    statistic: str | None


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    rows: dict
    benches: dict
    drawn: list
    root: Path

    def typical_corner(self):
        typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise DatasheetError(f"{self.path}: needs exactly one corner of process tt, found {len(typical)}")
        return typical[0]


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass
class Summary:
    row: Row
    config: str
    source: str
    values: list = field(default_factory=list)
    pending: str | None = None
    least: float | None = None
    typical: float | None = None
    greatest: float | None = None
    worst: Value | None = None
    met: bool | None = None


# CONFIGURATIONS

def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    path = Path(root) / path
    top = _toml(path)
    includes = top.get("include", [])
    parts = [(_toml(Path(root) / include), True) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append((top, False))

    corners, rows, benches = [], {}, {}
    try:
        for data, locked in parts:
            corners += data.get("corner", [])
            for bench in data.get("bench", []):
                benches[bench["name"]] = bench
            for spec in data.get("spec", []):
                if spec["name"] in rows:
                    raise DatasheetError(f"{path}: row {spec['name']} is written twice")
                rows[spec["name"]] = Row(
                    name=spec["name"],
                    figure=spec["figure"],
                    about=spec.get("about", spec["name"]),
                    unit=spec.get("unit", ""),
                    minimum=spec.get("min"),
                    maximum=spec.get("max"),
                    stretch=spec.get("stretch", False),
                    locked=locked,
                    corners=spec.get("corners", []),
                    at=spec.get("at", {}),
                    samples=spec.get("samples", 0),
                    statistic=spec.get("statistic"),
                )
    except KeyError as missing:
        raise DatasheetError(f"{path}: a corner, bench or row lacks its {missing} key") from None
    if not corners:
        raise DatasheetError(f"{path}: no corners")

    # drawn cells, simulated as extracted
    library = top.get("library", {})
    drawn = [cell["name"] for cell in top.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn += [name for name in library.get("cells", []) if name not in drawn]

    return Config(top.get("name", path.stem), path, corners, rows, benches, drawn, Path(root))


def _instances(deck_text):
    """Subcircuit names that the deck instantiates."""
    text = re.sub(r"\n\+", " ", deck_text)
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            plain = [name for name in fields[1:] if "=" not in name]
            if plain:
                names.add(plain[-1].lower())
    return names


# The filter's leaf cells, each drawn by a script in layout/.
FILTER_LEAVES = ("bias", "agnd", "moccii", "moccii_input", "moccii_tap", "moccii_lowpass",
                 "integrator_1", "integrator_2", "integrator_3")


def filter_source(drawn):
    """How a whole-filter run holds its leaves: the whole macro, every leaf extracted, or the ones named."""
    if MACRO in drawn:
        return "macro extracted"
    if not drawn:
        return "filter, schematic"
    if set(FILTER_LEAVES) <= set(drawn):
        return "filter, every leaf extracted"
    return f"filter, {', '.join(drawn)} extracted"


def source(config, row):
    bench_name, _, figure = row.figure.partition(".")
    if bench_name in MODEL_BENCHES or figure.startswith("model_"):
        return "model"
    # A drawn cell's own figures (its area) are read off its layout, unless a bench has its name.
    if bench_name in config.drawn and bench_name not in config.benches:
        return f"{bench_name} layout"
    bench = config.benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"{config.path}: row {row.name} reads {row.figure}, but no bench is named {bench_name}")

    # Command benches build the whole filter around the cell that the sign-off hands them.
    if "command" in bench:
        cells = bench.get("cell", [])
        extracted = [name for name in ([cells] if isinstance(cells, str) else cells) if name in config.drawn]
        return filter_source(extracted)

    deck = config.root / bench["deck"]
    try:
        instances = _instances(deck.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read the deck of bench {bench_name}: {error}") from None
    if "hammer_pole" in instances:
        return filter_source(config.drawn)
    extracted = [name for name in config.drawn if name.lower() in instances]
    if extracted:
        return f"{', '.join(extracted)} extracted"
    return "schematic"


# PENDING ITEMS

def read_pending(path):
    items = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path} line {number}: item {fields[0]} has no reason")
        items.append((fields[0], fields[1].strip()))
    return items


def pending_reason(pending, config_name, row_name):
    """Reason of the pending item that holds the row: NAME:spec:ROW, or the row's name as a project key."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            if fnmatch.fnmatchcase(config_name, parts[0]) and fnmatch.fnmatchcase(row_name, parts[2]):
                return reason
        elif key == row_name:
            return reason
    return None


# VALUES

def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the values file {path}: {error}; run the sign-off first") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != HEADER:
        raise DatasheetError(f"{path}: header {header} is not {','.join(HEADER)}")

    values = []
    seen = set()
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text_value!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value {text_value!r} of row {row} is not finite")
        if (row, where) in seen:
            raise DatasheetError(f"{path} line {number}: row {row} at {where} appears twice")
        seen.add((row, where))
        values.append(Value(row, where, value, unit, netlist, number))
    return values


def _corner_of(value, config):
    for pattern in (SAMPLE, STATISTIC, CONDITIONS):
        match = pattern.match(value.where)
        if match:
            break
    else:
        raise DatasheetError(f"line {value.line}: cannot read where {value.where!r} of row {value.row}")
    corner = match.group(1)
    if corner not in [entry["name"] for entry in config.corners]:
        raise DatasheetError(f"line {value.line}: row {value.row} names corner {corner}, which {config.path} lacks")
    return corner, pattern, match


def _same(text, wanted):
    try:
        return float(text) == float(wanted)
    except ValueError:
        return text == str(wanted)


def _check_coverage(row, values, config):
    """Every corner, condition and sample that the row asks for must have its value."""
    corners = row.corners or [entry["name"] for entry in config.corners]
    found = {}
    for value in values:
        corner, pattern, match = _corner_of(value, config)
        if corner not in corners:
            raise DatasheetError(f"line {value.line}: row {row.name} has a value at {corner}, where it does not apply")
        found.setdefault(corner, []).append((pattern, match))

    if row.samples and row.statistic:
        for corner, entries in found.items():
            for pattern, match in entries:
                if pattern is not STATISTIC or match.group(2) != row.statistic or int(match.group(3)) != row.samples:
                    raise DatasheetError(f"row {row.name} at {corner}: expected the {row.statistic} of "
                                         f"{row.samples} samples, got {match.group(0)!r}")
            if len(entries) != 1:
                raise DatasheetError(f"row {row.name} at {corner}: {len(entries)} values of one statistic")
        needed = [config.typical_corner()]
    elif row.samples:
        for corner, entries in found.items():
            if any(pattern is not SAMPLE for pattern, _ in entries):
                raise DatasheetError(f"row {row.name} at {corner}: a value that is not a sample")
            numbers = sorted(int(match.group(2)) for _, match in entries)
            if numbers != list(range(1, row.samples + 1)):
                raise DatasheetError(f"row {row.name} at {corner}: samples {numbers[:5]}... "
                                     f"are not exactly 1 to {row.samples}")
        needed = [config.typical_corner()]
    else:
        needed = corners
        combinations = [{}]
        for key, options in row.at.items():
            options = options if isinstance(options, list) else [options]
            combinations = [dict(base, **{key: option}) for base in combinations for option in options]
        for corner, entries in found.items():
            held = []
            for pattern, match in entries:
                if pattern is not CONDITIONS:
                    raise DatasheetError(f"row {row.name} at {corner}: unexpected {match.group(0)!r}")
                held.append(dict(token.split("=", 1) for token in match.group(2).split()))
            for wanted in combinations:
                if not any(set(conditions) == set(wanted) and all(_same(conditions[key], option)
                                                                  for key, option in wanted.items())
                           for conditions in held):
                    raise DatasheetError(f"row {row.name} has no value at {corner} {wanted or ''}".rstrip())

    for corner in needed:
        if corner not in found:
            raise DatasheetError(f"row {row.name} has no value at corner {corner}")


def margin(row, value):
    """Distance from the nearer limit, negative when the limit is missed."""
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins) if margins else math.inf


def summarize(config, values, pending):
    """Least, typical, greatest and worst of every row of the configuration."""
    by_row = {}
    for value in values:
        if value.row not in config.rows:
            raise DatasheetError(f"line {value.line}: row {value.row} is not a row of {config.path}")
        by_row.setdefault(value.row, []).append(value)
    typical_corner = config.typical_corner()

    summaries = []
    for row in config.rows.values():
        summary = Summary(row, config.name, source(config, row), by_row.get(row.name, []))
        summary.pending = pending_reason(pending, config.name, row.name)
        if not summary.values:
            if summary.pending is None:
                raise DatasheetError(f"row {row.name} of {config.path} has no value and is not pending")
            summaries.append(summary)
            continue

        for value in summary.values:
            if value.unit != row.unit:
                raise DatasheetError(f"line {value.line}: row {row.name} is in {value.unit!r}, "
                                     f"the configuration says {row.unit!r}")
        _check_coverage(row, summary.values, config)

        numbers = [value.value for value in summary.values]
        summary.least = min(numbers)
        summary.greatest = max(numbers)
        summary.worst = min(summary.values, key=lambda value: margin(row, value.value))
        summary.met = all(margin(row, number) >= 0 for number in numbers)

        # typical: the mean over samples, else the worst of the typical corner's conditions
        at_typical = [value for value in summary.values if _corner_of(value, config)[0] == typical_corner]
        if row.samples and not row.statistic:
            summary.typical = math.fsum(value.value for value in at_typical) / len(at_typical)
        elif at_typical:
            summary.typical = min(at_typical, key=lambda value: margin(row, value.value)).value
        summaries.append(summary)
    return summaries


# TRIM RUNS

def _figures(path):
    try:
        return spice.figures(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    except spice.SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None


def trim_picks(spec_folder, corners):
    """Mid-code cutoff, picked code and trimmed cutoff of each corner's trim run."""

    picks = []
    for corner in corners:
        log = Path(spec_folder) / "trim" / corner["name"] / "command.log"
        figures = _figures(log)
        missing = [name for name in ("f_mid_khz", "code", "f_trimmed_khz", "error_pct", "spare_codes")
                   if name not in figures]
        if missing:
            raise DatasheetError(f"{log} lacks {', '.join(missing)}")

        # The procedure below must give the code that the trim bench used.
        pick = trim.pick_code(figures["f_mid_khz"] * 1e3, TARGET_KHZ * 1e3, mid_code=MID_CODE,
                              fixed_units=trim.FILTER_FIXED_UNITS, parasitic_units=trim.FILTER_PARASITIC_UNITS)
        if pick.code != int(figures["code"]):
            raise DatasheetError(f"{log}: the bench picked code {figures['code']:g}, the tester's law gives "
                                 f"{pick.code}; run the sign-off again")
        picks.append((corner["name"], figures))
    return picks, trim.FILTER_PARASITIC_UNITS


# MACRO ABSTRACT

SIDES = ("left", "right", "top", "bottom")
EDGE_TOLERANCE = 5e-4     # the LEF writes three decimals


@dataclass
class LefPin:
    name: str
    direction: str | None = None
    use: str | None = None
    shapes: list = field(default_factory=list)    # (layer, x1, y1, x2, y2)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict

    @property
    def area_mm2(self):
        return self.width * self.height / 1e6


@dataclass
class PinRow:
    name: str
    direction: str
    use: str
    side: str
    layers: str
    start: float
    end: float


def _lef_numbers(path, words, count):
    if len(words) != count:
        raise DatasheetError(f"{path}: {' '.join(words)!r} has {len(words)} numbers, not {count}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise DatasheetError(f"{path}: {' '.join(words)!r} holds a field that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise DatasheetError(f"{path}: {' '.join(words)!r} holds a field that is not finite")
    return numbers


def read_lef(path, name=MACRO):
    """Size and pins of one macro of a LEF file, every pin's rectangles in the macro's frame."""
    path = Path(path)
    try:
        tokens = path.read_text().split()
    except OSError as error:
        raise DatasheetError(f"cannot read the LEF {path}: {error}; run make layout first") from None

    found, size, origin, pins = False, None, None, {}
    blocks, layer, index = [], None, 0      # open MACRO, PIN, PORT and OBS blocks, innermost last
    while index < len(tokens):
        word = tokens[index]
        if word in ("MACRO", "PIN"):
            block_name = tokens[index + 1] if index + 1 < len(tokens) else ""
            blocks.append((word, block_name))
            index += 2
            if word == "MACRO" and block_name == name:
                found = True
            elif word == "PIN" and blocks[0] == ("MACRO", name):
                if block_name in pins:
                    raise DatasheetError(f"{path}: pin {block_name} is written twice")
                pins[block_name] = LefPin(block_name)
            continue
        if word in ("PORT", "OBS"):
            blocks.append((word, None))
            layer = None
            index += 1
            continue
        if word == "END":
            closed = tokens[index + 1] if index + 1 < len(tokens) else ""
            if not blocks:
                index += 2          # END LIBRARY and the like
                continue
            kind, block_name = blocks.pop()
            if kind in ("MACRO", "PIN"):
                if closed != block_name:
                    raise DatasheetError(f"{path}: END {closed} closes {kind} {block_name}")
                index += 2
            else:
                index += 1
            continue

        # a statement, up to its semicolon
        end = index
        while end < len(tokens) and tokens[end] != ";":
            end += 1
        if end == len(tokens):
            raise DatasheetError(f"{path}: statement {' '.join(tokens[index:index + 4])!r} has no semicolon")
        words = tokens[index:end]
        index = end + 1
        if not blocks or blocks[0] != ("MACRO", name):
            continue
        innermost = blocks[-1][0]
        if innermost == "MACRO" and word == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise DatasheetError(f"{path}: cannot read {' '.join(words)!r}")
            size = _lef_numbers(path, [words[1], words[3]], 2)
        elif innermost == "MACRO" and word == "ORIGIN":
            origin = _lef_numbers(path, words[1:], 2)
        elif innermost == "PIN" and word in ("DIRECTION", "USE"):
            setattr(pins[blocks[-1][1]], word.lower(), " ".join(words[1:]).lower())
        elif innermost in ("PORT", "OBS") and word == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif innermost == "PORT" and word == "RECT":
            owner = blocks[-2][1]
            if layer is None:
                raise DatasheetError(f"{path}: a rectangle of pin {owner} has no layer")
            x1, y1, x2, y2 = _lef_numbers(path, words[1:], 4)
            pins[owner].shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    if not found:
        raise DatasheetError(f"{path}: no macro {name}")
    if blocks:
        raise DatasheetError(f"{path}: the file ends inside {blocks[-1][0]} {blocks[-1][1] or ''}".rstrip())
    if size is None:
        raise DatasheetError(f"{path}: macro {name} has no SIZE")
    if size[0] <= 0 or size[1] <= 0:
        raise DatasheetError(f"{path}: macro {name} has SIZE {size[0]:g} BY {size[1]:g}")
    if origin is not None and origin != [0, 0]:
        raise DatasheetError(f"{path}: macro {name} has ORIGIN {origin[0]:g} {origin[1]:g}, not 0 0")
    if not pins:
        raise DatasheetError(f"{path}: macro {name} has no pins")
    for pin in pins.values():
        if not pin.shapes:
            raise DatasheetError(f"{path}: pin {pin.name} has no rectangle")
        for key in ("direction", "use"):
            if getattr(pin, key) is None:
                raise DatasheetError(f"{path}: pin {pin.name} has no {key.upper()}")
    return Macro(name, size[0], size[1], pins)


def pin_side(shape, width, height):
    """Edge of the boundary that a pin's rectangle touches, and its extent along that edge."""
    layer, x1, y1, x2, y2 = shape
    if x1 < -EDGE_TOLERANCE or y1 < -EDGE_TOLERANCE or x2 > width + EDGE_TOLERANCE or y2 > height + EDGE_TOLERANCE:
        return None, "lies outside the boundary"
    touched = [side for side, edge in zip(SIDES, (x1, width - x2, height - y2, y1)) if abs(edge) <= EDGE_TOLERANCE]
    if not touched:
        return None, "touches no edge of the boundary"
    if len(touched) > 1:
        return None, f"touches the {' and the '.join(touched)} edges at once"
    side, = touched
    return side, (y1, y2) if side in ("left", "right") else (x1, x2)


def schematic_ports(path, cell=MACRO):
    """Ports of a subcircuit in the order of its .subckt line."""
    path = Path(path)
    try:
        text = re.sub(r"\n\+", " ", path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise DatasheetError(f"{path}: subcircuit {cell} has no ports")
            return ports
    raise DatasheetError(f"{path}: no subcircuit {cell}")


def pin_map(macro, ports):
    """One row per port, in the schematic's order, placed from the LEF."""
    missing = [port for port in ports if port not in macro.pins]
    if missing:
        raise DatasheetError(f"macro {macro.name}: the LEF lacks pin{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    stray = [name for name in macro.pins if name not in ports]
    if stray:
        raise DatasheetError(f"macro {macro.name}: LEF pin {', '.join(stray)} is no port of the schematic")

    rows = []
    for port in ports:
        pin = macro.pins[port]
        sides, extents = set(), []
        for shape in pin.shapes:
            side, extent = pin_side(shape, macro.width, macro.height)
            if side is None:
                raise DatasheetError(f"macro {macro.name}: pin {port} on {shape[0]} {extent}")
            sides.add(side)
            extents += extent
        if len(sides) > 1:
            raise DatasheetError(f"macro {macro.name}: pin {port} lies on the {' and the '.join(sorted(sides))} edges")
        layers = ", ".join(dict.fromkeys(shape[0] for shape in pin.shapes))
        rows.append(PinRow(port, pin.direction, pin.use, sides.pop(), layers, min(extents), max(extents)))
    return rows


# The floor plan's text puts these pins on these edges.
FLOOR_PLAN_SIDES = {"iout": "left", "iout_bp": "left", "iout_br": "left", "iout_hp": "left", "agnd": "left",
                    "iin": "right", "trim4": "right", "trim3": "right", "trim2": "right", "trim1": "right",
                    "trim0": "right", "avdd": "right", "avss": "right"}


def check_floor_plan(rows):
    for row in rows:
        wanted = FLOOR_PLAN_SIDES.get(row.name)
        if wanted is None:
            raise DatasheetError(f"pin {row.name} is not placed by the floor plan's text; add it there")
        if row.side != wanted:
            raise DatasheetError(f"the floor plan's text puts pin {row.name} on the {wanted} edge, "
                                 f"the LEF on the {row.side}")


# SUPPLY REJECTION RUNS

PSRR_FIGURES = ["psrr_1k_db", "psrr_10k_db", "psrr_db", "psrr_worst_khz", "psrr_100k_db", "psrr_1meg_db", "psrr_10meg_db"]


SOURCE_FIGURES = ["cutoff_2p_khz", "cutoff_50p_khz", "cutoff_100p_khz", "source_shift_pct", "source_shift_100p_pct"]
POWERUP_FIGURES = ["startup_peak_ua", "startup_peak_us", "startup_quiet_0p5_us", "startup_quiet_0p05_us"]


def post_spots(spec_folder, bench, corners, names):
    """Figures that a bench's post script printed at each corner."""
    spots = []
    for corner in corners:
        log = Path(spec_folder) / bench / corner["name"] / "post.log"
        figures = _figures(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{log} lacks {', '.join(missing)}")
        spots.append((corner["name"], figures))
    return spots


def supply_rejection_spots(spec_folder, corners):
    return post_spots(spec_folder, "psrr", corners, PSRR_FIGURES)


# TEXT

def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    text = f"{value:.3g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text.replace("-", "−")


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        text = ""
    if row.samples and row.statistic:
        text = f"{row.statistic} {text}"
    return text + (" (stretch)" if row.stretch else "")


# rows met at the sign-off corners that fail elsewhere in the ranges
FAILS_OFF_CORNER = {
    "cutoff_held_stretch": "fails at 85 C with typical transistors at 3.6 V",
}
COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")


def count_word(count):
    return COUNTS[count] if count < len(COUNTS) else str(count)


def status(summary):
    if summary.met is None:
        return "not yet met (pending)"
    word = "met" if summary.met else "not met"
    if summary.row.stretch:
        word += " (stretch)"
    failure = FAILS_OFF_CORNER.get(summary.row.name)
    if summary.met and failure:
        corners = len({value.where.split()[0] for value in summary.values})
        word += f" at the {count_word(corners)} sign-off corners, {failure}"
    if summary.pending:
        word += ", pending"
    return word


def table(summaries):
    lines = ["| Row | Figure | Limit | Min | Typ | Max | Unit | Worst at | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        row = summary.row
        lines.append("| " + " | ".join([
            f"`{row.name}`",
            row.about,
            limit(row),
            number(summary.least),
            number(summary.typical),
            number(summary.greatest),
            row.unit,
            summary.worst.where if summary.worst else "",
            summary.source,
            status(summary),
        ]) + " |")
    return "\n".join(lines)


def worst(summaries, name):
    for summary in summaries:
        if summary.row.name == name:
            if summary.worst is None:
                raise DatasheetError(f"row {name} has no value for the text")
            return summary.worst
    raise DatasheetError(f"no row {name} for the text")


PREAMBLE = """\
# hammer-pole datasheet

This file is generated by scripts/datasheet.py (`make datasheet`) from the sign-off's results and the sign-off configurations. Do not edit it by hand. Change the design or the generator, run the sign-off, and generate it again.

hammer-pole is a current-in, current-out third-order Butterworth low-pass for SKY130, placed between a photodiode (or another current-output sensor) and the ADC of a sensor chip. It cuts off at 50 kHz, takes 2 uA peak at full scale and runs from one 3.0 to 3.6 V analog supply. A 5-bit code on pins trims the cutoff to within 3 % at 27 C. The same loop gives a band-pass, a band-reject and a high-pass output, each on its own pin and trimmed by the same code.

The filter is the follow-the-leader structure of the multiple-output second-generation current conveyor (MOCCII) universal filter: eight conveyors, grounded 50 kohm res_high_po resistors and grounded MIM capacitors, with integrator time constants in the ratio 0.5 : 1 : 2. The first conveyor buffers the source, so the source's capacitance stays out of the loop. Every capacitor is a binary-weighted MIM bank of 25 fixed units and 31 switched ones, and one shared code drives all three banks, so the cutoff moves while Q stays a ratio. An off branch holds its plates at a replica of its node's level, so a code write moves no DC charge. Every resistor, fixed unit and switch returns to agnd, an analog ground at 0.55·avdd made by a buffered and filtered res_high_po divider.

## Application circuit

```
                                 avdd (3.0 to 3.6 V)
                                         |
                   +---------------------+---------------------+
                   |                                           |
        +----------+ iin              hammer-pole         iout +---------> ADC current input
        |          |                                           |           (conveyor X port)
        |          |                                      agnd +---------> ADC reference (Y)
       _|_         |                                           |
  PD   /_\\  2 to   |   trim4 .. trim0                    avss  |
        |   50 pF  +--------+------------------------------+---+
        |                   |                              |
       avss           5-bit code (static)                 avss
```

The photodiode's cathode goes to iin and its anode to avss, so the sensor draws its current from iin. The ADC takes iout into a low-impedance input (a current conveyor's X port) whose own reference follows agnd. In the passband iout draws from the ADC's input the current that the sensor draws from iin. The input and output pins sit about 0.24 V above agnd (0.07 to 0.40 V over process), because the conveyor's input stage puts X that far above Y.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| avss | supply | 0 V | supply return |
| iin | current input | about agnd + 0.24 V | filter input, from which the sensor draws its current |
| iout | current output | about agnd + 0.24 V | low-pass current, drawn from the ADC's input as the sensor draws it from iin |
| iout_bp | current output | about agnd + 0.24 V | band-pass s/(s² + s + 1), centred on the cutoff with Q = 1, of the same sign as iout |
| iout_br | current output | about agnd + 0.24 V | band-reject (s² + 1)/(s² + s + 1), a notch at the cutoff, of the same sign as iout |
| iout_hp | current output | about agnd + 0.24 V | third-order Butterworth high-pass s³/D, of the same sign as iout |
| agnd | output | 0.55·avdd | analog ground, for monitoring and for the ADC input's reference |
| trim4 to trim0 | digital input | avdd CMOS | cutoff code, static in use. A higher code gives more capacitance and a lower cutoff |

Each output is read by its own ADC input like iout. An output that the system does not use is tied to agnd.
"""


def conditions_section(config):
    lines = [
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        "| supply (avdd) | 3.0 to 3.6 V |",
        "| temperature | 0 to 85 C |",
        "| trim temperature | 27 C, the code then held over the whole range |",
        "| input current | 2 uA peak at full scale |",
        "| source capacitance on iin | 2 to 50 pF |",
        "| iout pin voltage, held by the ADC | 1.0 V to avdd − 1.0 V |",
        "",
        "Every row below was simulated at the sign-off corners, which tie the resistors and capacitors to the process and the supply to the temperature.",
        "",
        "| Corner | Process | avdd (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | {corner['temp']:g} | {passives} |")
    lines += ["", "The shortest bench of every block was also run once, outside CI, at the crossings of these ranges (fast process at 3.0 V and 85 C, passives against transistors, and others). The document Crossings of the ranges gives the results."]
    return "\n".join(lines)


def macro_section(config, macro, rows, picks):
    lines = [
        "## Layout",
        "",
        f"The whole filter is drawn as one macro, {macro.name}, of {macro.width:g} × {macro.height:g} um ({macro.area_mm2:.3f} mm2). The three integrators are placed in one row along the top, integrator_3 on the left, then integrator_2 and integrator_1. agnd sits above integrator_3's conveyor, integrator_2 and integrator_1, whose tops are lower than integrator_3's bank. Under the row runs the channel, the metal 2 tracks of the top-level nets with agnd shields between them and the agnd trunk on metal 4 in its lower part. The conveyors and bias hang below the channel, turned upside down so that their pins face it, with the 50 kohm resistors, the hold capacitor and the source buffer's quiet filter among them. The supplies come in on metal 5 straps over the channel.",
        "",
        "The outputs and agnd leave the macro on its left edge, which faces the ADC. iin, the code and the supplies enter on its right edge, which faces the sensor. The pins below are listed in the order of the schematic's subcircuit, with direction and use as the LEF abstract gives them. A position is the pin's extent along its edge, measured from the macro's lower left corner, which is the abstract's origin.",
        "",
        "| Pin | Direction | Use | Edge | Layer | Position (um) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {row.name} | {row.direction} | {row.use} | {row.side} | {row.layers} | {row.start:.2f} to {row.end:.2f} |"
              for row in rows]
    lines += [
        "",
        f"![Layout of {macro.name}](plots/{MACRO_PLOT})",
        "",
        f"The drawn macro as layout/{macro.name}.py writes it (make layout), plotted by layout/plot.py (make plots).",
        "",
        "### Trimmed cutoff of the macro",
        "",
        f"The last run of the sign-off configuration {config.name} ran the trim bench on the whole macro as extracted, so the cutoff carries every leaf and the top-level wiring as drawn. The bench picks the code from the cutoff at code {MID_CODE} by the tester's law of the section Trimming. It skips the filter model's block runs (benches/trim.py --no-model), and mismatch was not simulated. The trim bench printed these values at each corner (macro extracted):",
        "",
    ]
    return "\n".join(lines + picks_table(picks))


def picks_table(picks):
    """The trim bench's pick at each corner, as the tester's law makes it."""
    lines = [f"| Corner | f{MID_CODE} (kHz) | Code | Trimmed cutoff (kHz) | Distance from 50 kHz (%) | Spare codes |",
             "|---|---|---|---|---|---|"]
    for corner, figures in picks:
        lines.append(f"| {corner} | {figures['f_mid_khz']:.1f} | {figures['code']:g} | {figures['f_trimmed_khz']:.2f} "
                     f"| {figures['error_pct']:.2f} | {figures['spare_codes']:g} |")
    return lines


def results_section(specification, project, config):
    typical_corner = config.typical_corner()
    return "\n".join([
        "## Results",
        "",
        f"Every figure comes from the last whole run of the sign-off of each configuration. Min and max are taken over the corners and the conditions that the row names (temperatures, source capacitances). Typ is the value at the {typical_corner} corner, the worst of its conditions where the row names several, and the mean where the row is taken over mismatch samples. Worst at names the corner, condition or sample nearest the limit.",
        "",
        "The source says what was simulated:",
        "- filter, every leaf extracted: the whole transistor filter with its photodiode and an ADC input on every output. Its nine leaves (bias, agnd, moccii for the input buffer and the hold replica, moccii_input, moccii_tap, moccii_lowpass and integrator_1 to integrator_3) are simulated as drawn: Magic's extraction (capacitance only) with its parallel fingers merged by layout/reduce.py. The top level (the four 50 kohm resistors, the source buffer's quiet filter, the hold MIM and the wiring) is still simulated from its schematic. Its wire loads are the capacitance that the drawn macro's extraction adds to each net beyond the leaves' own (benches/wire_loads.spice, from make wiring).",
        f"- macro extracted: the whole drawn macro, every leaf and the top-level wiring, as Magic extracts it (capacitance only) with its parallel fingers merged ({MACRO_CONFIG}). Its own trimmed cutoff is given in the section Layout.",
        "- NAME extracted: a drawn block alone, with schematic loads (signoff/NAME.toml).",
        "- schematic: a block bench (the conveyor or the reference) on its schematic.",
        "- model: the filter model, from block runs at the same corner.",
        "",
        "The sign-off's own table marks the filter's rows as met on the schematic, because the top-level res_50k resistors, and the conveyor variants of the model's block runs, are simulated from their netlists. Every run of the whole filter holds its nine leaves as extracted.",
        "",
        "### Rows of the specification",
        "",
        table(specification),
        "",
        "### Project rows",
        "",
        "These rows hold what the specification's rows do not reach: the stopband to 100 MHz, the source capacitance, supply rejection, the swing of the capacitor nodes, code writes, mismatch of the main function and the conveyor block. The row macro_spare_codes counts the spare codes on the whole extracted macro.",
        "",
        table(project),
    ])


def trim_section(picks, parasitic_units):
    base = trim.FILTER_FIXED_UNITS + parasitic_units
    lines = [
        "## Trimming",
        "",
        f"The cutoff scales as 1/(C_fixed + C_par + code·U), where U is the bank's unit, C_fixed is {trim.FILTER_FIXED_UNITS} units and C_par, the effective parasitics, is {number(parasitic_units)} unit{'s' if abs(parasitic_units) != 1 else ''}. C_par is fitted to the trim runs. It holds the nodes' own parasitics and integrator_3's extra fixed units, less the share by which the conveyors' fixed poles raise a higher cutoff more. A production tester trims each part from one measurement:",
        "",
        f"1. Power the part and write code {MID_CODE}. Wait at least 60 us after power-up and 50 us after the write.",
        f"2. Measure the cutoff f{MID_CODE} (the frequency at which the current gain has fallen 3.01 dB below its DC value) at 27 C.",
        f"3. Predict the cutoff of every code as f(code) = f{MID_CODE}·({base:g} + {MID_CODE})/({base:g} + code), and pick the code 0 to 31 whose f(code) lies nearest 50 kHz.",
        "4. Write that code to trim4 to trim0 and hold it. The output settles within 50 us of the write.",
        "",
        "The trim bench picks the code in the same way at each corner:",
        "",
    ]
    return "\n".join(lines + picks_table(picks))


def corner_rows(spots, names):
    return [f"| {corner} | " + " | ".join(number(figures[name]) for name in names) + " |" for corner, figures in spots]


def supply_section(summaries, spots):
    rejection = worst(summaries, "supply_rejection")
    lines = [
        "## Supply rejection",
        "",
        "The rejection is full scale (2 uA) against the output current that 10 mV of ripple on avdd gives, 20·log10 of (2 uA / 10 mV) over |iout / v(avdd)|. It was simulated at mid-code with the photodiode model on iin. The ADC input sits on its own supply, which carries no ripple.",
        "",
        f"The least rejection from 10 Hz to 50 kHz is {number(rejection.value)} dB ({rejection.where}). The psrr bench printed these values at each corner (filter, every leaf extracted):",
        "",
        "| Corner | 1 kHz (dB) | 10 kHz (dB) | Least to 50 kHz (dB) | Least at (kHz) | 100 kHz (dB) | 1 MHz (dB) | 10 MHz (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += corner_rows(spots, PSRR_FIGURES)
    return "\n".join(lines)


def behaviour_section(summaries, powerup, source_spots):
    settling = worst(summaries, "code_write_settling")
    source_margin = worst(summaries, "agnd_stability_source")
    shift = worst(summaries, "source_capacitance")
    shift_100p = max(figures["source_shift_100p_pct"] for _, figures in source_spots)
    lines = [
        "## Power-up and code writes",
        "",
        "These figures are for the designer of the ADC and the tester.",
        "",
        f"- During the 20 us supply ramp iout swings to {number(powerup['startup_peak_ua'])} uA at about {number(powerup['startup_peak_us'])} us. It is back within 0.5 uA of its settled value by {number(powerup['startup_quiet_0p5_us'])} us and within 0.05 uA by {number(powerup['startup_quiet_0p05_us'])} us, the last while the source's level settles (powerup bench at typical with 10 pF on iin, filter with every leaf extracted). The ADC should discard the output of the first 120 us, and longer in proportion with a larger source.",
        f"- A code write switches branches of every bank. An off branch holds its plates at a replica of its node's level, so switching it on moves only the signal's share of charge. With a full-scale tone running, the writes 16 to 12, 0 to 31 (every branch switched on) and 15 to 16 settle within 20 nA of the response at the new code in at most {number(settling.value)} us ({settling.where}). Discard 50 us of output after every write.",
        "- The code pins are not latched inside the filter. Each pin drives its bit's switches in all three banks through two inverters in each integrator, so a pin must be held at avdd or avss and never left floating.",
        "",
        "## Source capacitance",
        "",
        f"The source sits on the X port of a buffer conveyor, whose copy of its current enters the loop, so the source's capacitance meets only the buffer's X resistance, outside the loop. A part trimmed with one source keeps its cutoff with another. The source bench sets the photodiode model's capacitance cpd to 2, 50 and 100 pF. cpd is the model's value at 1.5 V of reverse bias with typical passives. On iin the diode sits at a higher reverse bias, with the corner's passives, so the capacitance on iin differs from cpd, and at fast_hot it is lower. From cpd = 2 pF to 50 pF the mid-code cutoff moves by at most {number(shift.value)} % ({shift.where}), and from 2 pF to 100 pF by at most {number(shift_100p)} %. The trim therefore holds for the photodiode model from cpd = 2 pF to 100 pF: the shift to 100 pF added to the trimmed cutoff's own error stays within the 3 % that the cutoff may miss by. The source bench printed these cutoffs at code {MID_CODE} (filter, every leaf extracted):",
        "",
        "| Corner | cpd = 2 pF (kHz) | cpd = 50 pF (kHz) | cpd = 100 pF (kHz) | Shift to 50 pF (%) | Shift to 100 pF (%) |",
        "|---|---|---|---|---|---|",
    ]
    lines += corner_rows(source_spots, SOURCE_FIGURES)
    lines += [
        "",
        f"The agnd buffer keeps at least {number(source_margin.value)} degrees of phase margin with 2 pF and with 60 pF on the photodiode model at every corner (the least at {source_margin.where}). 60 pF is the model's nominal value, which holds at least 50 pF at the low-capacitance corner.",
    ]
    return "\n".join(lines)


MODEL_CAPTIONS = {
    "cutoff_against_code.png": ("Cutoff against code",
                                "The cutoff against code at the three corners at 27 C, model lines and transistor points."),
    "output_noise.png": ("Output noise density",
                         "The output noise current density of the model at the three corners, at the picked code."),
}


LAYOUT_CAPTIONS = [
    ("integrator_1", "integrator_1: its 56 bank units and 8 dummies in an 8 × 8 array inside a ring of dummy units, the conveyor, the 50 kohm resistor and the lead resistor between node and bank."),
    ("integrator_2", "integrator_2: 112 units of the same MIM unit, each bit in common centroid inside a dummy ring, with its conveyor, resistor and lead resistor."),
    ("integrator_3", "integrator_3: 232 units of the same MIM unit in a 16 × 16 array inside a dummy ring, with its conveyor and resistor."),
    ("moccii_input", "moccii_input, the input conveyor, drawn like every top-level conveyor with the integrators' conveyor code."),
    ("bias", "bias: the beta multiplier, its start-up and the output mirrors."),
    ("agnd", "agnd: the divider strip, the ripple filter, the buffer and the 256 pF of decoupling."),
]


def plots_section(summaries, model_plots):
    absent = [name for name in MODEL_CAPTIONS if name not in model_plots]
    thd = worst(summaries, "thd")
    lines = [
        "## Plots",
        "",
        "![Trimmed responses](plots/trimmed_response.png)",
        "",
        "The trimmed responses at the three corners to 100 MHz, each at the code that the trim bench picked, against an ideal third-order Butterworth at 50 kHz.",
        "",
        "![The four outputs](plots/outputs.png)",
        "",
        "The low-pass, band-pass, band-reject and high-pass outputs at typical, at the code that the trim bench picked, each into its own ADC input. The band-reject curve carries the trim bench's fine sweep around its notch.",
        "",
        "![THD spectrum at slow_cold](plots/thd_spectrum.png)",
        "",
        f"The output spectrum for a 10 kHz, 2 uA-peak input at slow_cold, over the last three periods of the record that the THD row reads. The row's worst, {number(thd.value)} dB, is at {thd.where}.",
        "",
        "![Supply rejection](plots/supply_rejection.png)",
        "",
        "The rejection of ripple on avdd at mid-code at the three corners to 10 MHz, with the ADC's supply held. The band of the supply_rejection row is shaded.",
        "",
        "![Offset histogram](plots/offset_histogram.png)",
        "",
        "The output offset current over 300 mismatch samples at typical (`make offset-300`, filter with every leaf extracted, run on the present design).",
        "",
    ]
    for name in model_plots:
        title, caption = MODEL_CAPTIONS[name]
        lines += [f"![{title}](plots/{name})", "", caption, ""]
    if absent:
        titles = " and the ".join(MODEL_CAPTIONS[name][0].lower() for name in absent)
        lines += [f"The filter model's records for the {titles} do not exist yet, so "
                  f"{'these plots are' if len(absent) > 1 else 'this plot is'} left out.", ""]
    for name, caption in LAYOUT_CAPTIONS:
        lines += [f"![Layout of {name}](plots/{name}_layout.png)", "", caption, ""]
    return "\n".join(lines).rstrip()


def pending_section(pending):
    lines = [
        "## Not yet met",
        "",
        "The sign-off lists these items as open. Rows among them are printed above as not yet met.",
        "",
        "| Item | Reason |",
        "|---|---|",
    ]
    lines += [f"| `{key}` | {reason} |" for key, reason in pending]
    return "\n".join(lines)


def render(configs, summaries, pending, picks, parasitic_units, model_plots, spots, powerup, source_spots, macro):
    main = configs[0]
    ordered = sorted(summaries, key=lambda summary: (summary.config != main.name,))
    specification = [summary for summary in ordered if summary.row.locked]
    project = [summary for summary in ordered if not summary.row.locked]
    return "\n\n".join([
        PREAMBLE.rstrip(),
        conditions_section(main),
        macro_section(*macro),
        results_section(specification, project, main),
        trim_section(picks, parasitic_units),
        behaviour_section(summaries, powerup, source_spots),
        supply_section(summaries, spots),
        plots_section(summaries, model_plots),
        pending_section(pending),
    ]) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the sign-off's results.")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--lef", default=MACRO_LEF, help="the macro's LEF abstract")
    parser.add_argument("--macro-run", default=MACRO_RUN, help="folder of the macro's last sign-off run")
    arguments = parser.parse_args(argv)

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import plots

    try:
        pending = read_pending(ROOT / PENDING)
        configs, summaries = [], []
        for path in CONFIGS:
            config = load_config(path, ROOT)
            run = ROOT / arguments.macro_run if path == MACRO_CONFIG else ROOT / "build" / "signoff" / config.name
            values = read_values(run / "spec" / "values.csv")
            configs.append(config)
            summaries += summarize(config, values, pending)

        spec_folder = ROOT / "build" / "signoff" / configs[0].name / "spec"
        picks, parasitic_units = trim_picks(spec_folder, configs[0].corners)
        spots = supply_rejection_spots(spec_folder, configs[0].corners)
        source_spots = post_spots(spec_folder, "source", configs[0].corners, SOURCE_FIGURES)
        typical = [corner for corner in configs[0].corners if corner["name"] == configs[0].typical_corner()]
        (_, powerup), = post_spots(spec_folder, "powerup", typical, POWERUP_FIGURES)

        # macro
        macro_config, = [config for config in configs if config.path == ROOT / MACRO_CONFIG]
        macro = read_lef(ROOT / arguments.lef)
        pins = pin_map(macro, schematic_ports(ROOT / MACRO_SCHEMATIC))
        check_floor_plan(pins)
        macro_picks, _ = trim_picks(ROOT / arguments.macro_run / "spec", macro_config.corners)

        model_plots = [name for name, _ in plots.model_plots()]
        needed = plots.TRANSISTOR_PLOTS + model_plots + plots.LAYOUT_PLOTS + [MACRO_PLOT]
        missing = [name for name in needed if not (ROOT / PLOTS / name).is_file()]
        if missing:
            raise DatasheetError(f"missing plots {', '.join(missing)}; run make plots and scripts/plots.py first")

        text = render(configs, summaries, pending, picks, parasitic_units, model_plots, spots, powerup, source_spots,
                      (macro_config, macro, pins, macro_picks))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    (ROOT / arguments.output).write_text(text)
    print(f"datasheet: wrote {arguments.output} ({len(summaries)} rows)")


if __name__ == "__main__":
    main()
