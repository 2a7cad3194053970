import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import noise as noise_bench
from model import filter as filter_model
from model import noise
from simulation import spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
KT_300 = 1.380649e-23 * 300.0


def white(freq, density):
    return np.full(np.shape(freq), density)


# INTEGRATION

def test_butterworth_noise_bandwidth():
    """White current into iin of the ideal filter integrates to 1.047 fc of noise bandwidth."""
    cutoff = 50e3
    density = 1e-12
    freq = np.logspace(0, math.log10(100 * cutoff), 1401)
    term = noise.Term("white", "test", {"iin": white(freq, density)})
    output = noise.output_density(filter_model.ideal(cutoff), term, freq, code=16)

    bandwidth = (math.pi / 6) / math.sin(math.pi / 6) * cutoff
    rms = noise.integrated_rms(freq, output, high_hz=100 * cutoff)
    assert rms == pytest.approx(density * math.sqrt(bandwidth), rel=2e-3)


def test_first_order_to_a_finite_band():
    cutoff = 10e3
    density = 2e-12
    freq = np.logspace(0, 5, 1001)
    output = density ** 2 / (1 + (freq / cutoff) ** 2)
    expected = density * math.sqrt(cutoff * (math.atan(1e5 / cutoff) - math.atan(1 / cutoff)))
    assert noise.integrated_rms(freq, output) == pytest.approx(expected, rel=1e-4)


def test_band_edges_are_kept():
    freq = np.array([0.1, 1.0, 10.0, 1e3, 1e5, 1e6])
    density = np.array([1e3, 1.0, 1.0, 1.0, 1.0, 1e3])
    assert noise.integrated_rms(freq, density) == pytest.approx(math.sqrt(1e5 - 1))


def test_band_not_spanned_fails():
    freq = np.logspace(1, 5, 41)
    with pytest.raises(ValueError, match="span"):
        noise.integrated_rms(freq, white(freq, 1.0))


@pytest.mark.parametrize("bad", [np.nan, -1.0, np.inf])
def test_bad_density_fails(bad):
    freq = np.logspace(0, 5, 6)
    density = white(freq, 1.0)
    density[2] = bad
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, density)


def test_dynamic_range():
    assert noise.dynamic_range_db(1e-9) == pytest.approx(20 * math.log10(math.sqrt(2) * 1e3))
    assert noise.dynamic_range_db(math.sqrt(2) * 1e-9) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        noise.dynamic_range_db(0.0)


# SOURCES

@pytest.mark.parametrize("both, common, own", [
    (7.0, 4.0, 0.0),    # in phase
    (5.0, 0.0, 4.0),    # independent
    (1.0, -4.0, 0.0),   # opposed
])
def test_conveyor_pair(both, common, own):
    terms = noise.conveyor_terms("unit", ["node2", "iin"], [np.array([3.0]), np.array([4.0])],
                                 both=np.array([both]))
    first, second = terms
    assert first.injections["node2"][0] == pytest.approx(3.0)
    assert first.injections["iin"][0] == pytest.approx(common, abs=1e-9)
    assert second.injections["iin"][0] == pytest.approx(own, abs=1e-6)
    assert set(second.injections) == {"iin"}


def test_conveyor_pair_beyond_coherence_fails():
    with pytest.raises(ValueError, match="coherence"):
        noise.conveyor_terms("unit", ["node2", "iin"], [np.array([3.0]), np.array([4.0])],
                             both=np.array([8.0]))


def test_conveyor_pair_needs_its_sum():
    with pytest.raises(ValueError):
        noise.conveyor_terms("unit", ["node2", "iin"], [np.array([3.0]), np.array([4.0])])


def test_one_term_sums_in_amplitude_two_terms_in_power():
    freq = np.array([1.0, 10.0])
    model = filter_model.ideal()
    opposed = noise.Term("opposed", "test", {"iin": white(freq, 1.0), "x_buffer": white(freq, -1.0)})
    assert noise.output_density(model, opposed, freq, code=16) == pytest.approx([0.0, 0.0], abs=1e-20)

    apart = [noise.Term("a", "test", {"iin": white(freq, 1.0)}),
             noise.Term("b", "test", {"x_input": white(freq, 1.0)})]
    result = noise.budget(model, apart, freq, code=16)
    assert result.total_density() == pytest.approx([2.0, 2.0])


def test_switch_term_limits():
    resistance, capacitance = 4e3, 10e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.array([corner / 1e3, corner * 1e3])
    term = noise.switch_term("switch", "node1", resistance, capacitance, 300.0 - 273.15, freq)
    density = math.sqrt(4 * KT_300 / resistance)
    low, high = np.abs(term.injections["node1"])
    assert low == pytest.approx(density * 1e-3, rel=1e-5)
    assert high == pytest.approx(density, rel=1e-5)


def test_agnd_term_draws_current_out_of_each_node():
    freq = np.array([1e3, 1e4])
    term = noise.agnd_term(white(freq, 1e-7), {"iin": 10e-12, "iout": 1e-12}, freq)
    expected = -2j * math.pi * freq * 10e-12 * 1e-7
    assert term.injections["iin"] == pytest.approx(expected)
    assert abs(term.injections["iout"][1]) == pytest.approx(2 * math.pi * 1e4 * 1e-12 * 1e-7)


def test_largest_in_both_orders():
    forward = {"lowpass": 3.0, "resistor": 1.0, "input": 2.0}
    backward = dict(reversed(list(forward.items())))
    for contributions in (forward, backward):
        assert noise.largest(contributions, 2) == [("lowpass", 3.0), ("input", 2.0)]


def test_term_names_must_differ():
    freq = np.array([1.0, 10.0])
    terms = [noise.Term("a", "test", {"iin": white(freq, 1.0)})] * 2
    with pytest.raises(ValueError, match="share"):
        noise.budget(filter_model.ideal(), terms, freq, code=16)


# SPECTRA

def test_spectrum_off_the_grid_fails():
    spectrum = spice.read_spectrum(CASES / "noise_spectrum.txt", noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
    with pytest.raises(ValueError, match="grid"):
        noise.on_grid(np.logspace(0, 5, 11), spectrum, "case")


# BENCH

def test_banks_read_from_the_netlists():
    for index, scale in ((1, 1), (2, 2), (3, 4)):
        bits, units, unit = noise_bench.bank(index)
        assert sorted(bits) == [0, 1, 2, 3, 4]
        assert units == {bit: scale << bit for bit in range(5)}
        assert unit.startswith("w=")


def test_bank_without_switches_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "integrator_1.spice").write_text(
        ".subckt integrator_1 in agnd\nxcb0_0 in plate0 sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3\n.ends\n")
    monkeypatch.setattr(noise_bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        noise_bench.bank(1)


def run_bench(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_bench_fails_without_the_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_bench_fails_when_the_block_run_fails(tmp_path):
    result = run_bench(tmp_path, "* header without the kit's models\n.param vdd=3.3\n")
    assert result.returncode != 0
    assert "noise:" in result.stderr
    assert "output_noise_na" not in result.stdout
