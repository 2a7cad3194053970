"""The whole filter's operating point at every trim code, with one load of the filter per run."""
import re
from dataclasses import dataclass, field

from simulation import deck, spice

CODES = list(range(32))
REFERENCE = "analog_ground"
# X ports of the capacitor nodes and of the taps that sense them (the E tap senses a resistor node)
X_PORTS = ["xdut.xint1.x", "xdut.xint2.x", "xdut.xint3.x", "xdut.xlowpass", "xdut.xtap1", "xdut.xtap2"]

# CODE PINS
# Each pin has its own source behind the 1 kohm of code_pins, so the loop moves the code with
# alter and ngspice parses and expands the filter once.
CODE_SOURCES = ["vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
CODE_PINS = "\n".join(f"vtrim{bit} drive{bit} 0 dc 0\nrdrive{bit} drive{bit} trim{bit} 1k" for bit in (4, 3, 2, 1, 0))

FILTER_DECK = """* hammer-pole operating point at every trim code, {temp} C
.include {header}
.include {netlist}
{levels}
.temp {temp}

vdd avdd 0 {{vdd}}
vadc avdd_adc 0 {{vdd}}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
{wires}
{code_pins}
xsensor iin 0 photodiode
isignal iin 0 dc 0
{adc_inputs}

.control
{loop}
.endc
.end
"""

MARKER = re.compile(r"^op_code = (\S+)\s*$")
DONE = re.compile(r"^op_codes_done = (\S+)\s*$")
VALUE = re.compile(r"^v\((\S+)\) = (\S*)\s*$")
SOLVER_FAILED = re.compile(r"^\s*DC solution failed")
OP_FAILED = re.compile(r"operating point could not be simulated", re.IGNORECASE)

# The fatal lines that one failed operating point leaves; any other voids the run.
OP_FAILURE_LINES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*Error: The operating point could not be simulated successfully\.?\s*$",
    r"^\s*doAnalyses: (iteration limit reached|Too many iterations without convergence)\s*$",
    r"^\s*op simulation\(s\) aborted\s*$",
)]


@dataclass
class Result:
    converged: dict = field(default_factory=dict)   # code -> {node: volts}
    failed: list = field(default_factory=list)

    def worst_offset(self, probes, reference):
        """Largest distance (V) of a probe from the reference over the converged codes, with its code."""
        worst = None
        for code, volts in self.converged.items():
            for probe in probes:
                offset = abs(volts[probe] - volts[reference])
                if worst is None or offset > worst[0]:
                    worst = (offset, code)
        return worst


def bits(code, width):
    """Bits of a code, most significant first."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> (width - 1 - index)) & 1 for index in range(width)]


def pin_levels(code, sources=CODE_SOURCES):
    """Control lines that put a code on the code pins' sources, at 0 or at the level in $high."""
    return [f"alter {source} dc = {'$high' if bit else 0}" for source, bit in zip(sources, bits(code, len(sources)))]


# The supply's own value, read from its source, is the high level of the code pins.
PIN_HIGH = ["let high = @vdd[dc]", 'set high = "$&high"']


def loop(codes, probes, settings, preamble=()):
    """Control lines: each code set by settings(code), its operating point, then the probes."""
    names = " ".join(f"v({probe})" for probe in probes)
    lines = list(preamble)
    for code in codes:
        lines.append(f'echo "op_code = {code}"')
        lines += settings(code)
        # No reset: ngspice's op starts every device from its initial junction values, not from
        # the last solution (the loop tests show it). The plots go, so that a failed op prints
        # no values of the code before.
        lines += ["destroy all", "op", f"print {names}"]
    lines += [
        f'echo "op_codes_done = {len(codes)}"',
        # Batch ngspice exits 1 with "no simulations run" when the last op failed; the markers
        # above tell a finished loop, so it leaves with 0.
        "quit 0",
    ]
    return "\n".join(lines)


def filter_deck(header, netlist, levels, temp, codes=CODES):
    """The whole filter with the photodiode and ADC stand-in, its operating point at every code."""
    return FILTER_DECK.format(adc_inputs=deck.ADC_INPUTS, header=header, netlist=netlist, levels=levels, temp=f"{temp:g}",
                              wires=deck.wire_loads(netlist), code_pins=CODE_PINS,
                              loop=loop(codes, [REFERENCE] + X_PORTS, pin_levels, PIN_HIGH))


def solve(codes, run):
    """Every code's operating point, from as many runs as there are failures, plus one.

    run(codes) returns the Result of one load that steps through those codes. A failed op can
    leave ngspice's gmin on every node for the ops after it in the same load, so the codes after
    a failure are solved again in a fresh load.
    """
    result = Result()
    remaining = list(codes)
    while remaining:
        part = run(remaining)
        if set(part.converged) | set(part.failed) != set(remaining):
            raise spice.SpiceError(f"a run over codes {remaining} gave codes {sorted(set(part.converged) | set(part.failed))}")
        stop = min((remaining.index(code) for code in part.failed), default=len(remaining) - 1)
        for code in remaining[:stop + 1]:
            if code in part.failed:
                result.failed.append(code)
            else:
                result.converged[code] = part.converged[code]
        remaining = remaining[stop + 1:]
    return result


def read(output, messages, codes, probes):
    """Converged and failed codes from the run's output (stdout) and messages (stderr).

    Every code must be announced in order and the loop must finish. A code either prints every
    probe or shows a failed operating point. The messages must hold one failure report for each
    failed code and no other fatal line.
    """
    for line in output.splitlines() + messages.splitlines():
        if any(pattern.search(line) for pattern in spice.FATAL_PATTERNS):
            if not any(pattern.match(line) for pattern in OP_FAILURE_LINES):
                raise spice.SpiceError(f"ngspice reported: {line.strip()}")

    # OUTPUT, CODE BY CODE
    expected = [str(code) for code in codes]
    seen = []
    values = {}
    solver_failed = set()
    done = None
    for number, line in enumerate(output.splitlines(), 1):
        marker = MARKER.match(line)
        if marker:
            if done is not None:
                raise spice.SpiceError(f"line {number}: code {marker.group(1)} after the end of the loop")
            seen.append(marker.group(1))
            if seen != expected[:len(seen)]:
                raise spice.SpiceError(f"line {number}: code {marker.group(1)} out of order, expected {expected}")
            values[seen[-1]] = {}
            continue
        finished = DONE.match(line)
        if finished:
            done = finished.group(1)
            continue
        value = VALUE.match(line)
        if value and seen and done is None:
            node, field_text = value.groups()
            if node not in probes:
                raise spice.SpiceError(f"line {number}: {node} is not a probe")
            if node in values[seen[-1]]:
                raise spice.SpiceError(f"line {number}: {node} printed twice for code {seen[-1]}")
            values[seen[-1]][node] = spice.finite_number(field_text, f"line {number}")
        elif value:
            raise spice.SpiceError(f"line {number}: a value outside the loop")
        elif SOLVER_FAILED.match(line) and seen and done is None:
            solver_failed.add(seen[-1])

    if seen != expected:
        raise spice.SpiceError(f"the run reached codes {seen} of {expected}")
    if done != str(len(codes)):
        raise spice.SpiceError("the loop over the codes did not finish")

    # CONVERGED OR FAILED
    result = Result()
    for code_text, code in zip(expected, codes):
        volts = values[code_text]
        if set(volts) == set(probes):
            result.converged[code] = volts
        elif not volts and code_text in solver_failed:
            result.failed.append(code)
        else:
            missing = sorted(set(probes) - set(volts))
            raise spice.SpiceError(f"code {code}: no failed operating point, yet no value of {', '.join(missing)}")

    reports = sum(1 for line in messages.splitlines() if OP_FAILED.search(line))
    if reports != len(result.failed):
        raise spice.SpiceError(f"{reports} failed operating points reported, {len(result.failed)} codes without values")
    return result
