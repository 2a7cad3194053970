import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model import conveyor as conveyor_model

# Nodes of the small-signal circuit, agnd being ground. Each conveyor's X node is named x_<name>,
# except the input buffer's (iin), the input conveyor's (sum) and the ADCs' (the output pins).
OUTPUTS = {"lp": "iout", "bp": "iout_bp", "br": "iout_br", "hp": "iout_hp"}
NODES = ("iin", "sum", "node1", "node2", "node3") + tuple(OUTPUTS.values()) + (
    "x_int1", "x_int2", "x_int3", "x_lowpass", "x_tap1", "x_tap2")
X_NODES = {"buffer": "iin", "input": "sum", "int1": "x_int1", "int2": "x_int2", "int3": "x_int3",
           "lowpass": "x_lowpass", "tap1": "x_tap1", "tap2": "x_tap2"}
INJECTION_NODES = ("iin", "sum", "node1", "node2", "node3", "iout") + tuple(f"x_{name}" for name in X_NODES)

DC_HZ = 1.0


@dataclass(frozen=True)
class Integrator:
    """Conveyor with its X into R || C_x, and at its Y a node of C(code) behind R_s(code).

    The node holds everything that the block run sees on it: bank, switches, the conveyor's Y
    and the block's own wiring. R_s stands for the switches and plates, so the node takes
    Y = sC / (1 + s·R_s·C) and draws no current at DC.
    """
    conveyor: conveyor_model.Conveyor
    resistance: float
    x_capacitance: float
    node_capacitance: dict       # code -> C
    node_resistance: dict        # code -> R_s

    def node_admittance(self, code, s):
        if code not in self.node_capacitance:
            raise ValueError(f"no bank data at code {code} (held: {sorted(self.node_capacitance)})")
        capacitance = self.node_capacitance[code]
        return s * capacitance / (1 + s * self.node_resistance[code] * capacitance)


@dataclass(frozen=True)
class Filter:
    """H(s) = i_out/i_in of the follow-the-leader filter, solved node by node.

    buffer: Y at agnd, X at iin (the source), zp1 into sum.
    input: Y at agnd, X at sum, zp1 (3/4) into node1, zp2 (1) into iout_hp, zp3 (1) into iout_br.
    int1 to int3: Y at node k, zp1 into node k+1 (int3 into agnd), zp2 (4/3) back into sum.
    lowpass: Y at node3, zp1 (4/3) into iout_br, zp2 (4/3) into iout.
    tap1, tap2: Y at node1, node2, zp1 (2/3) into iout_bp, zp2 (2/3) into iout_br.
    load: the ADC, an X port with Y at agnd, one on each output pin.
    With β = 1, R_x = 0, exact gains and C1 : C2 : C3 = 1 : 2 : 4 this reduces to
    D(s) = (sτ3)(sτ2)(sτ1) + (sτ3)(sτ2) + sτ3 + 1 with τ_k = R·C_k, and the outputs to 1/D,
    (s² + s)/D, (s³ + s² + s + 1)/D and s³/D in s normalised to the cutoff.
    """
    input: conveyor_model.Conveyor
    integrators: tuple
    lowpass: conveyor_model.Conveyor
    tap: conveyor_model.Conveyor
    buffer: conveyor_model.Conveyor
    load: conveyor_model.Conveyor
    resistance: float                                  # every res_50k outside the integrators
    iin_conductance: float = 0.0                       # photodiode
    iin_capacitance: float = 0.0
    wiring: dict = field(default_factory=dict)         # node -> capacitance to ground

    # CIRCUIT

    def _instances(self):
        """(name, conveyor, Y node or None, X node, {output: node}, stamp Y admittance)."""
        int1, int2, int3 = self.integrators
        return [
            ("buffer", self.buffer, None, "iin", {"zp1": "sum"}, True),
            ("input", self.input, None, "sum", {"zp1": "node1", "zp2": "iout_hp", "zp3": "iout_br"}, True),
            ("int1", int1.conveyor, "node1", "x_int1", {"zp1": "node2", "zp2": "sum"}, False),
            ("int2", int2.conveyor, "node2", "x_int2", {"zp1": "node3", "zp2": "sum"}, False),
            ("int3", int3.conveyor, "node3", "x_int3", {"zp2": "sum"}, False),
            ("lowpass", self.lowpass, "node3", "x_lowpass", {"zp1": "iout_br", "zp2": "iout"}, True),
            ("tap1", self.tap, "node1", "x_tap1", {"zp1": "iout_bp", "zp2": "iout_br"}, True),
            ("tap2", self.tap, "node2", "x_tap2", {"zp1": "iout_bp", "zp2": "iout_br"}, True),
        ] + [(f"load_{output}", self.load, None, node, {}, True) for output, node in OUTPUTS.items()]

    def _matrix(self, code, s):
        """Nodal matrix at each s: node voltages, then each conveyor's X current (out of X).

        Also returns the node index and, for each output, the row of its load's X current.
        """
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        index = {node: i for i, node in enumerate(NODES)}
        instances = self._instances()
        size = len(NODES) + len(instances)
        matrix = np.zeros((s.size, size, size), dtype=complex)

        def admittance(node, value):
            matrix[:, index[node], index[node]] += value

        # passive loads
        admittance("iin", self.iin_conductance + s * self.iin_capacitance)
        for node, capacitance in self.wiring.items():
            admittance(node, s * capacitance)
        for k, integrator in enumerate(self.integrators, 1):
            admittance(f"node{k}", integrator.node_admittance(code, s))
            admittance(f"x_int{k}", 1 / integrator.resistance + s * integrator.x_capacitance)
        for node in ("x_lowpass", "x_tap1", "x_tap2"):
            admittance(node, 1 / self.resistance)

        # conveyors: V_x − β·V_y + R_x·I_x = 0, I_x leaves X, α_k·I_x leaves Z_k
        for j, (name, unit, y_node, x_node, outputs, stamp_y) in enumerate(instances):
            missing = set(outputs) - set(unit.outputs)
            if missing:
                raise ValueError(f"the {name} conveyor has no output {', '.join(sorted(missing))}")
            row = len(NODES) + j
            matrix[:, index[x_node], row] -= 1
            matrix[:, row, index[x_node]] = 1
            matrix[:, row, row] = unit.rx
            if y_node is not None:
                matrix[:, row, index[y_node]] = -unit.beta
                if stamp_y:
                    admittance(y_node, unit.y_admittance(s))
            for output, node in outputs.items():
                matrix[:, index[node], row] -= unit.alpha(output, s)
                admittance(node, unit.outputs[output].admittance(s))
        loads = {name[len("load_"):]: len(NODES) + j for j, (name, *_) in enumerate(instances)
                 if name.startswith("load_")}
        return matrix, index, loads

    def _solve(self, code, freq, nodes, output="lp"):
        if output not in OUTPUTS:
            raise ValueError(f"unknown output {output!r}; known: {', '.join(OUTPUTS)}")
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        s = 2j * math.pi * freq
        matrix, index, loads = self._matrix(code, s)
        source = np.zeros((freq.size, matrix.shape[1], len(nodes)), dtype=complex)
        for k, node in enumerate(nodes):
            source[:, index[node], k] = 1
        try:
            solution = np.linalg.solve(matrix, source)
        except np.linalg.LinAlgError:
            raise ValueError(f"the filter's circuit is singular at code {code}") from None
        # current into the load is the load's X current with the sign turned
        return -solution[:, loads[output], :]

    # FIGURES

    def response(self, code, freq, output="lp"):
        """Complex i_out/i_in, i_in injected into iin and i_out leaving the output pin into its ADC.

        output: lp (iout), bp (iout_bp), br (iout_br) or hp (iout_hp).
        """
        return self._solve(code, freq, ["iin"], output)[:, 0]

    def dc_gain(self, code):
        return abs(self.response(code, DC_HZ)[0])

    def cutoff_hz(self, code, low_hz=1e3, high_hz=1e6):
        level = self.dc_gain(code) / math.sqrt(2)

        def above(f):
            return abs(self.response(code, f)[0]) - level
        if above(low_hz) <= 0 or above(high_hz) >= 0:
            raise ValueError(f"the response does not cross -3 dB between {low_hz:g} and {high_hz:g} Hz")
        log_f = brentq(lambda log_f: above(math.exp(log_f)), math.log(low_hz), math.log(high_hz), xtol=1e-12)
        return math.exp(log_f)

    def gain_db(self, code, freq, output="lp"):
        return 20 * np.log10(np.abs(self.response(code, freq, output)))

    def centre_hz(self, code, low_hz=1e3, high_hz=1e6):
        """Frequency of the band-pass output's peak."""
        def loss(log_f):
            return -abs(self.response(code, math.exp(log_f), "bp")[0])
        return math.exp(_extreme(loss, math.log(low_hz), math.log(high_hz)))

    def notch(self, code, low_hz=1e3, high_hz=1e6):
        """Frequency of the band-reject output's least gain, and that gain in dB."""
        def gain(log_f):
            return abs(self.response(code, math.exp(log_f), "br")[0])
        notch_hz = math.exp(_extreme(gain, math.log(low_hz), math.log(high_hz)))
        return notch_hz, float(self.gain_db(code, notch_hz, "br")[0])

    def highpass_cutoff_hz(self, code, low_hz=1e3, high_hz=1e6):
        """Lowest frequency at which the high-pass output rises to 3.01 dB below the low-pass DC gain.

        The high-pass output's own top is no reference, because the conveyors' mirror poles pull
        it down from a few hundred kilohertz on.
        """
        level = self.dc_gain(code) / math.sqrt(2)
        log_f = np.linspace(math.log(low_hz), math.log(high_hz), 241)
        above = np.abs(self.response(code, np.exp(log_f), "hp")) > level
        if above[0] or not above.any():
            raise ValueError(f"the high-pass output does not rise through -3 dB between {low_hz:g} and {high_hz:g} Hz")
        first = int(np.argmax(above))

        def excess(x):
            return abs(self.response(code, math.exp(x), "hp")[0]) - level
        return math.exp(brentq(excess, log_f[first - 1], log_f[first], xtol=1e-12))


def _extreme(function, low, high, points=241):
    """Least of a function with one minimum in [low, high]: a grid, then a bounded search round the grid's best."""
    grid = np.linspace(low, high, points)
    values = [function(x) for x in grid]
    best = int(np.argmin(values))
    if best in (0, points - 1):
        raise ValueError(f"no minimum inside {math.exp(low):g} to {math.exp(high):g} Hz")
    step = grid[1] - grid[0]
    result = minimize_scalar(function, bounds=(grid[best] - step, grid[best] + step), method="bounded",
                             options={"xatol": 1e-10})
    return float(result.x)


def injection_gain(filter, node, freq, code=16, output="lp"):
    """Complex gain from a small-signal current injected into node to the current out of an output pin.

    node: iin, sum, node1, node2, node3, iout, or a conveyor's X node: x_buffer (which is iin),
    x_input (sum), x_int1, x_int2, x_int3, x_lowpass, x_tap1, x_tap2. A current injected into an X
    node flows into that node from agnd, as a noise source across the X resistor would.
    freq: scalar or array (Hz). code: the trim code of the banks. output: as in Filter.response.
    Returns an array like freq.
    """
    if node not in INJECTION_NODES:
        raise ValueError(f"unknown node {node!r}; known: {', '.join(INJECTION_NODES)}")
    node = X_NODES.get(node[2:], node) if node.startswith("x_") else node
    gain = filter._solve(code, freq, [node], output)[:, 0]
    return gain if np.ndim(freq) else gain[0]


# FIT FROM BLOCK RUNS

def _band(freq, high_hz=conveyor_model.FIT_HIGH_HZ):
    inside = freq <= high_hz
    if inside.sum() < conveyor_model.MIN_FIT_POINTS:
        raise ValueError(f"only {inside.sum()} points up to {high_hz:g} Hz")
    return inside


def _admittance_fit(freq, admittance):
    """G at the lowest frequency and C of Y(f) ≈ G + j·2πf·C, by least squares up to the band's top."""
    inside = _band(freq)
    omega = 2 * math.pi * freq[inside]
    conductance = float(admittance[0].real)
    capacitance = float(np.sum(omega * admittance[inside].imag) / np.sum(omega * omega))
    return conductance, capacitance


def fit_admittance(table, where):
    """G and C of a two-terminal block driven with 1 V ac (column y: current into it)."""
    freq = conveyor_model._frequency(table, where)
    return _admittance_fit(freq, conveyor_model._complex(table, "y", where, freq.size))


def series_rc(admittance, freq):
    """C and R_s of the series pair with admittance Y at f: 1/Y = R_s + 1/(j·2πf·C)."""
    impedance = 1 / complex(admittance)
    if not impedance.imag < 0:
        raise ValueError(f"admittance {admittance!r} at {freq:g} Hz is not capacitive")
    return -1 / (2 * math.pi * freq * impedance.imag), impedance.real


def fit_integrator(unit, sweep, bank, bank_hz, where):
    """Integrator whose X load 1/R + sC_x is I_zp1 / (α_zp1·V_x) from its block run.

    The conveyor's α comes from its own block run, so R and C_x are those that the integrator
    block holds (for a drawn block, its extracted resistor and wiring). C_x can read negative
    where the block's conveyor lags more than the conveyor run alone. bank maps code -> node
    admittance at bank_hz.
    """
    freq = conveyor_model._frequency(sweep, where)
    vx = conveyor_model._complex(sweep, "vx", where, freq.size)
    i_zp1 = conveyor_model._complex(sweep, "i_zp1", where, freq.size)
    load = i_zp1 / (unit.alpha("zp1", 2j * math.pi * freq) * vx)
    load_conductance, x_capacitance = _admittance_fit(freq, load)
    if not load_conductance > 0:
        raise ValueError(f"{where}: X load conductance {load_conductance:.4g} S is not positive")
    if not bank:
        raise ValueError(f"{where}: the bank holds no codes")
    capacitance, resistance = {}, {}
    for code, admittance in bank.items():
        if not np.isfinite(admittance):
            raise ValueError(f"{where}: node admittance {admittance!r} at code {code} is not finite")
        capacitance[code], resistance[code] = series_rc(admittance, bank_hz)
    return Integrator(unit, 1 / load_conductance, x_capacitance, capacitance, resistance)


# IDEAL FILTER

def ideal(cutoff_hz=50e3, resistance=50e3, code=16):
    """β = 1, R_x = 0, exact gains and C_k = 2^(k−1)·C1 with 2·R·C1 = 1/ω_c, at one code."""
    c1 = 1 / (2 * math.pi * cutoff_hz * 2 * resistance)
    feedback = conveyor_model.ideal({"zp1": 1.0, "zp2": 4 / 3})
    integrators = tuple(
        Integrator(feedback, resistance, 0.0, {code: scale * c1}, {code: 0.0})
        for scale in (1, 2, 4))
    return Filter(
        input=conveyor_model.ideal({"zp1": 3 / 4, "zp2": 1.0, "zp3": 1.0}),
        buffer=conveyor_model.ideal({"zp1": 1.0}),
        integrators=integrators,
        lowpass=conveyor_model.ideal({"zp1": 4 / 3, "zp2": 4 / 3}),
        tap=conveyor_model.ideal({"zp1": 2 / 3, "zp2": 2 / 3}),
        load=conveyor_model.ideal({}),
        resistance=resistance,
    )
