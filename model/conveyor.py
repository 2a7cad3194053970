import math
from dataclasses import dataclass, field

import numpy as np

# Band of the pole fit: around and above the cutoff, where the pole moves the response, and far
# enough below the mirror poles that one pole describes their phase. Above 1 MHz the mirrors'
# peaking bends 1/α away from a line.
FIT_LOW_HZ = 10e3
FIT_HIGH_HZ = 1e6
LOW_HZ = 2e3  # DC figures are read below this
MIN_FIT_POINTS = 5
MIRROR_LAG_DEG = 45  # the mirror poles (a few MHz) pass it below the block runs' 100 MHz


@dataclass(frozen=True)
class Output:
    """α(s) = α_0 / (1 + s/ω_p) for a lag in the band (pole_hz > 0), α(s) = α_0 (1 − s/ω_p) for a
    lead (pole_hz < 0: a zero at |pole_hz|). Both are 1/α ≈ (1 + s/ω_p)/α_0 to first order."""
    gain: float                  # α_0, DC current gain
    pole_hz: float = math.inf
    conductance: float = 0.0     # looking into Z
    capacitance: float = 0.0

    def alpha(self, s):
        omega = 2 * math.pi * self.pole_hz
        if omega > 0:
            return self.gain / (1 + s / omega)
        return self.gain * (1 - s / omega)

    def admittance(self, s):
        return self.conductance + s * self.capacitance


@dataclass(frozen=True)
class Conveyor:
    """V_x = β·V_y − R_x·I_x, and each Z output drives I_z = α_k(s)·I_x − Y_out,k·V_z.

    I_x is the current out of X into its load and I_z the current out of Z into its node, so a
    Z+ output has α_k near +1. α_k(s) = α_k0 / (1 + s/ω_k) carries one pole fitted near the
    filter's band, which stands for the mirror's diode nodes; where the band shows a lead
    instead, Output keeps it as a zero.
    """
    beta: float
    rx: float                    # ohm
    outputs: dict = field(default_factory=dict)  # "zp1", "zp2", ... -> Output
    y_conductance: float = 0.0
    y_capacitance: float = 0.0

    def alpha(self, output, s):
        return self.outputs[output].alpha(s)

    def y_admittance(self, s):
        return self.y_conductance + s * self.y_capacitance


def ideal(gains):
    """β = 1, R_x = 0 and α exactly the given gains, with no pole and no load."""
    return Conveyor(beta=1.0, rx=0.0, outputs={name: Output(gain) for name, gain in gains.items()})


# FIT FROM A BLOCK RUN

def _column(table, name, where):
    if name not in table:
        raise ValueError(f"{where}: no column {name!r}")
    values = np.asarray(table[name])
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{where}: column {name!r} holds {values.size} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: column {name!r} holds a value that is not finite")
    return values


def _frequency(table, where):
    freq = np.real(_column(table, "frequency", where)).astype(float)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{where}: frequencies must be positive and strictly increasing")
    if freq[0] > LOW_HZ:
        raise ValueError(f"{where}: lowest frequency {freq[0]:g} Hz lies above {LOW_HZ:g} Hz")
    return freq


def _complex(table, name, where, length):
    values = _column(table, name, where)
    if values.size != length:
        raise ValueError(f"{where}: column {name!r} has {values.size} values, frequency has {length}")
    if not np.iscomplexobj(values):
        raise ValueError(f"{where}: column {name!r} is not complex")
    return values


def fit_pole(freq, gain):
    """g0 and p of 1/gain(f) ≈ (1 + jf/p)/g0: 1/g0 at the lowest frequency, Im(1/gain) ≈ f/(g0·p) over the fit band.

    p < 0 is a small lead in the band, which the input conveyor shows at some mismatch draws
    (its in-band lag is a few degrees at 1 MHz and mismatch spreads it by about as much). Above
    the band the mirror poles must still turn the gain's phase past MIRROR_LAG_DEG, which a
    column with its phase's sign swapped can't show.
    """
    inside = (freq >= FIT_LOW_HZ) & (freq <= FIT_HIGH_HZ)
    if inside.sum() < MIN_FIT_POINTS:
        raise ValueError(f"only {inside.sum()} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    inverse = 1 / gain
    a = float(inverse[0].real)
    f = freq[inside]
    b = float(np.sum(f * inverse[inside].imag) / np.sum(f * f))
    if a <= 0:
        raise ValueError(f"current gain {1 / a if a else math.inf:.4g} is not positive")
    above = freq > FIT_HIGH_HZ
    if not np.any(np.angle(gain[above], deg=True) < -MIRROR_LAG_DEG):
        raise ValueError(f"current gain never lags by {MIRROR_LAG_DEG:g} degrees above {FIT_HIGH_HZ:g} Hz")
    return 1 / a, (a / b if b else math.inf)


def _low(freq, values):
    return complex(values[freq <= LOW_HZ][0])


def fit(drive, inject, outputs):
    """Conveyor from the block's ac runs.

    drive: Y driven with 1 V ac against agnd, X into its resistor (frequency, vx, ix, iy, and
    i_<output> for each output). inject: 1 A ac into X with Y held (frequency, vx, ix).
    outputs: output name -> run with 1 V ac on that Z node (frequency, iz). Currents are those
    that ngspice reads through the bench's sources: ix out of X, i_<output> out of Z, iy out
    of Y and iz out of Z.
    """
    # X RESISTANCE
    freq = _frequency(inject, "inject run")
    vx = _complex(inject, "vx", "inject run", freq.size)
    ix = _complex(inject, "ix", "inject run", freq.size)
    into_x = 1 - ix
    rx = float(np.real(_low(freq, vx) / _low(freq, into_x)))
    if not 0 < rx < 1e6:
        raise ValueError(f"inject run: X resistance {rx:.4g} ohm is out of range")

    # BETA AND Y ADMITTANCE
    freq = _frequency(drive, "drive run")
    vx = _complex(drive, "vx", "drive run", freq.size)
    ix = _complex(drive, "ix", "drive run", freq.size)
    iy = _complex(drive, "iy", "drive run", freq.size)
    beta = float(np.real(_low(freq, vx + rx * ix)))
    if not 0.5 < beta < 1.5:
        raise ValueError(f"drive run: β = {beta:.4g} is out of range")
    band = freq <= FIT_HIGH_HZ
    omega = 2 * math.pi * freq[band]
    y_conductance = float(-iy[0].real)
    y_capacitance = float(np.sum(omega * -iy[band].imag) / np.sum(omega * omega))

    # CURRENT GAINS AND OUTPUT ADMITTANCES
    fitted = {}
    for name, run in outputs.items():
        try:
            gain, pole = fit_pole(freq, _complex(drive, f"i_{name}", "drive run", freq.size) / ix)
        except ValueError as error:
            raise ValueError(f"drive run, output {name}: {error}") from None
        where = f"{name} output run"
        out_freq = _frequency(run, where)
        into_z = -_complex(run, "iz", where, out_freq.size)
        inside = out_freq <= FIT_HIGH_HZ
        omega = 2 * math.pi * out_freq[inside]
        conductance = float(into_z[0].real)
        capacitance = float(np.sum(omega * into_z[inside].imag) / np.sum(omega * omega))
        if conductance < 0 or capacitance < 0:
            raise ValueError(f"{where}: output admittance {conductance:.3g} S, {capacitance:.3g} F is not passive")
        fitted[name] = Output(gain, pole, conductance, capacitance)

    return Conveyor(beta, rx, fitted, y_conductance, y_capacitance)
