import math
from dataclasses import dataclass

import numpy as np

from model import filter as filter_model

BOLTZMANN = 1.380649e-23
FULL_SCALE_PEAK_A = 2e-6

# The filter passes DC, so the band starts at 1 Hz and takes in five decades of flicker noise.
BAND_LOW_HZ = 1.0
BAND_HIGH_HZ = 100e3


@dataclass(frozen=True)
class Term:
    """One independent noise source: a unit white noise times a_n(f) (A/rtHz) into each node n.

    A term may inject into several nodes at once, which is how a conveyor's correlated outputs
    are carried. The nodes are those of injection_gain.
    """
    name: str
    group: str
    injections: dict  # node -> a_n(f), real or complex, one value a frequency


# SPECTRA FROM BLOCK RUNS

def on_grid(freq, spectrum, where):
    """A block spectrum (frequency, density) that must lie on the model's grid freq."""
    spectrum_freq, density = spectrum
    if spectrum_freq.shape != freq.shape or not np.allclose(spectrum_freq, freq, rtol=1e-6):
        raise ValueError(f"{where}: spectrum does not lie on the model's frequency grid")
    return density


# SOURCES

def conveyor_terms(name, outputs, densities, both=None):
    """Terms of a conveyor whose Z outputs feed the nodes in outputs (one or two).

    densities: the noise current density out of each output, in the same order. With two
    outputs, both is the density of their sum, which gives the real cross-spectrum
    S12 = (S_sum − S11 − S22)/2. The pair is split into independent parts:
    i1 = √S11·n_a and i2 = (S12/√S11)·n_a + √(S22 − S12²/S11)·n_b.
    The cross-spectrum is taken as real, because the conveyor's poles lie far above 100 kHz.
    """
    if len(outputs) != len(densities) or len(outputs) not in (1, 2):
        raise ValueError(f"{name}: one or two outputs, each with its density")
    if len(outputs) == 1:
        return [Term(f"{name} {outputs[0]}", "conveyors", {outputs[0]: densities[0]})]
    if both is None:
        raise ValueError(f"{name}: two outputs need the density of their sum")

    s11, s22 = densities[0] ** 2, densities[1] ** 2
    s12 = (both ** 2 - s11 - s22) / 2
    coherence = s12 / np.sqrt(s11 * s22)
    if np.any(np.abs(coherence) > 1.01):
        raise ValueError(f"{name}: outputs' coherence reaches {np.max(np.abs(coherence)):.3f}, above 1")
    s12 = np.clip(coherence, -1, 1) * np.sqrt(s11 * s22)
    common = Term(f"{name} common", "conveyors",
                  {outputs[0]: np.sqrt(s11), outputs[1]: s12 / np.sqrt(s11)})
    own = Term(f"{name} {outputs[1]} own", "conveyors",
               {outputs[1]: np.sqrt(np.maximum(s22 - s12 ** 2 / s11, 0))})
    return [common, own]


def resistor_term(name, x_node, density):
    """Noise current of a 50 kohm resistor, injected into the X node that it loads."""
    return Term(name, "resistors", {x_node: density})


def switch_term(name, node, on_resistance, capacitance, temp_c, freq):
    """An on switch in series with its branch capacitance, from the node to agnd.

    4kT/R_on in parallel with R_on reaches the node as i·sR_onC/(1 + sR_onC).
    """
    s = 2j * math.pi * freq
    density = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / on_resistance)
    return Term(name, "switches", {node: density * s * on_resistance * capacitance
                                   / (1 + s * on_resistance * capacitance)})


def agnd_term(density, capacitances, freq):
    """agnd's voltage noise v_a moves every node with it, which draws −s·C_n·v_a into each node n
    whose capacitance C_n returns to a true ground (the photodiode on iin, the wiring, the iout
    pin into the ADC's X, which follows agnd).

    Left out: the plates' and the conveyors' own capacitances to the supplies, the ADC's X-port
    capacitance, and the noise currents that the Z- outputs, the taps and integrator_3's Z+ put
    into agnd, which its low impedance turns into a voltage far below its own noise.
    """
    s = 2j * math.pi * freq
    return Term("agnd", "agnd", {node: -s * capacitance * density
                                 for node, capacitance in capacitances.items()})


# OUTPUT

def output_density(filter, term, freq, code):
    """S_out(f) = |Σ_n G_n(f)·a_n(f)|², with G_n the injection gain from node n to iout (A²/Hz)."""
    total = np.zeros(np.shape(freq), dtype=complex)
    for node, amplitude in term.injections.items():
        total += filter_model.injection_gain(filter, node, freq, code=code) * amplitude
    density = np.abs(total) ** 2
    if not np.all(np.isfinite(density)):
        raise ValueError(f"{term.name}: output density is not finite")
    return density


def integrated_rms(freq, density, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """√∫S df over low_hz to high_hz, trapezoidal on the given points (A rms from A²/Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be arrays of equal length, two or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("density must be finite and not negative")
    inside = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    if inside.sum() < 2 or freq[inside][0] > low_hz * (1 + 1e-6) or freq[inside][-1] < high_hz * (1 - 1e-6):
        raise ValueError(f"the points do not span {low_hz:g} to {high_hz:g} Hz")
    f, s = freq[inside], density[inside]
    return math.sqrt(float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f))))


def dynamic_range_db(noise_rms, peak=FULL_SCALE_PEAK_A):
    """Full-scale sine's rms, peak/√2, against the output noise's rms."""
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError(f"noise rms {noise_rms!r} must be positive and finite")
    return 20 * math.log10(peak / math.sqrt(2) / noise_rms)


@dataclass(frozen=True)
class Budget:
    freq: np.ndarray
    densities: dict  # term name -> output density (A²/Hz)
    groups: dict     # term name -> group

    def total_density(self):
        return sum(self.densities.values())

    def rms(self, name=None):
        density = self.total_density() if name is None else self.densities[name]
        return integrated_rms(self.freq, density)

    def group_rms(self, group):
        names = [name for name, owner in self.groups.items() if owner == group]
        if not names:
            raise ValueError(f"no term in group {group!r}")
        return integrated_rms(self.freq, sum(self.densities[name] for name in names))


def budget(filter, terms, freq, code):
    names = [term.name for term in terms]
    if len(set(names)) != len(names):
        raise ValueError("two noise terms share a name")
    return Budget(np.asarray(freq, dtype=float),
                  {term.name: output_density(filter, term, freq, code) for term in terms},
                  {term.name: term.group for term in terms})


def largest(contributions, count=3):
    """The count largest (name, rms) pairs, largest first."""
    return sorted(contributions.items(), key=lambda item: item[1], reverse=True)[:count]
