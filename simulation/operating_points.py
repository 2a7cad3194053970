"""The whole filter's operating point at every trim code, from one ngspice run."""
import re
from dataclasses import dataclass, field

from simulation import deck, spice

CODES = list(range(32))
REFERENCE = "analog_ground"
# X ports of the capacitor nodes and of the taps that sense them (the E tap senses a resistor node)
X_PORTS = ["xdut.xint1.x", "xdut.xint2.x", "xdut.xint3.x", "xdut.xlowpass", "xdut.xtap1", "xdut.xtap2"]

FILTER_DECK = """* hammer-pole operating point at every trim code, {temp} C
.include {header}
.include {netlist}
{levels}
.temp {temp}
.param code = {first}

vdd avdd 0 {{vdd}}
vadc avdd_adc 0 {{vdd}}
xdut avdd 0 iin iout iout_bp iout_br iout_hp analog_ground trim4 trim3 trim2 trim1 trim0 hammer_pole
xcode trim4 trim3 trim2 trim1 trim0 avdd 0 code_pins code={{code}}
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


def loop(codes, probes):
    """Control lines: each code on a freshly loaded circuit, its operating point, then the probes."""
    names = " ".join(f"v({probe})" for probe in probes)
    return "\n".join([
        f"foreach code {' '.join(str(code) for code in codes)}",
        "  alterparam code = $code",
        "  reset",
        "  destroy all",
        '  echo "op_code = $code"',
        "  op",
        f"  print {names}",
        "end",
        f'echo "op_codes_done = {len(codes)}"',
        # Batch ngspice exits 1 with "no simulations run" when the last op failed; the markers
        # above tell a finished loop, so it leaves with 0.
        "quit 0",
    ])


def filter_deck(header, netlist, levels, temp, codes=CODES):
    """The whole filter with the photodiode and ADC stand-in, its operating point at every code."""
    return FILTER_DECK.format(adc_inputs=deck.ADC_INPUTS, header=header, netlist=netlist, levels=levels, temp=f"{temp:g}",
                              first=codes[0], loop=loop(codes, [REFERENCE] + X_PORTS))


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
