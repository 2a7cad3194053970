import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks
from model import conveyor, filter as filter_model, trim
from simulation import measure, spice

CASES = Path(__file__).parent / "cases"
TARGET = 50e3
R = 50e3
FREQ = np.logspace(2, 8, 121)


def butterworth_cutoff(denominator):
    """-3 dB point of 1/D(s), found on D alone."""
    def above(log_f):
        return 1 / abs(denominator(2j * math.pi * math.exp(log_f))) - 1 / math.sqrt(2)
    return math.exp(brentq(above, math.log(1e3), math.log(1e6), xtol=1e-14))


# IDEAL FILTER

def test_ideal_filter_is_the_third_order_butterworth():
    model = filter_model.ideal(TARGET)
    tau = 1 / (2 * math.pi * TARGET * 2 * R) * R
    s = 2j * math.pi * np.array([1e3, 20e3, 50e3, 150e3, 1e6])
    p = 2 * tau * s
    expected = 1 / (p ** 3 + 2 * p ** 2 + 2 * p + 1)
    assert np.allclose(np.abs(model.response(16, s.imag / (2 * math.pi))), np.abs(expected), rtol=1e-9)
    assert model.dc_gain(16) == pytest.approx(1, rel=1e-9)


def test_ideal_filter_cutoff_and_attenuation_at_three_times():
    model = filter_model.ideal(TARGET)
    assert model.cutoff_hz(16) == pytest.approx(TARGET, rel=1e-9)
    assert -model.gain_db(16, [3 * TARGET])[0] == pytest.approx(28.63, abs=0.005)
    grid = measure.shape_grid(model.cutoff_hz(16))
    assert measure.shape_error_db(grid, model.gain_db(16, grid)) < 0.002


def test_ideal_filter_follows_its_capacitance():
    # half the capacitance, twice the cutoff: a factor of 2 must show
    assert filter_model.ideal(2 * TARGET).cutoff_hz(16) == pytest.approx(2 * TARGET, rel=1e-9)


# FOUR OUTPUTS
# Normalised to the cutoff, D = p³ + 2p² + 2p + 1 and the outputs are 1/D, (p² + p)/D,
# (p³ + p² + p + 1)/D and p³/D.

GOLDEN = (math.sqrt(5) - 1) / 2


def polynomials(freq, cutoff=TARGET):
    p = 1j * np.asarray(freq) / cutoff
    d = p ** 3 + 2 * p ** 2 + 2 * p + 1
    return {"lp": 1 / d, "bp": (p ** 2 + p) / d, "br": (p ** 3 + p ** 2 + p + 1) / d, "hp": p ** 3 / d}


def known_answer_misses(model, code=16):
    """Known answers of the ideal filter that the model misses, by name."""
    misses = []
    fc = TARGET

    def check(name, value, expected, tolerance):
        if not abs(value - expected) <= tolerance:
            misses.append(f"{name}: {value:.4f}, expected {expected:.4f}")

    bp = model.gain_db(code, [GOLDEN * fc, fc, fc / GOLDEN], "bp")
    check("band-pass at 0.618 fc", bp[0], -3.0103, 0.005)
    check("band-pass at fc", bp[1], 0.0, 0.005)
    check("band-pass at 1.618 fc", bp[2], -3.0103, 0.005)
    br = model.gain_db(code, [1.0, fc, 1e8], "br")
    if not br[1] < -60:
        misses.append(f"band-reject at fc: {br[1]:.2f} dB, expected below -60 dB")
    check("band-reject at DC", br[0], 0.0, 0.005)
    check("band-reject at 100 MHz", br[2], 0.0, 0.005)
    check("high-pass at fc", model.gain_db(code, [fc], "hp")[0], -3.0103, 0.005)
    check("low-pass at fc", model.gain_db(code, [fc])[0], -3.0103, 0.005)
    return misses


def test_ideal_outputs_are_their_polynomials_with_sign():
    model = filter_model.ideal(TARGET)
    freq = np.array([1.0, 1e3, 20e3, GOLDEN * TARGET, TARGET, TARGET / GOLDEN, 150e3, 1e6, 1e8])
    for output, expected in polynomials(freq).items():
        assert np.allclose(model.response(16, freq, output), expected, rtol=1e-9, atol=1e-12), output


def test_ideal_outputs_meet_their_known_answers():
    assert known_answer_misses(filter_model.ideal(TARGET)) == []


def test_low_pass_is_the_default_output():
    model = filter_model.ideal(TARGET)
    freq = np.array([1e3, 50e3, 150e3])
    assert np.array_equal(model.response(16, freq), model.response(16, freq, "lp"))
    assert np.array_equal(model.gain_db(16, freq), model.gain_db(16, freq, "lp"))


def test_ideal_figures_of_the_other_outputs():
    model = filter_model.ideal(TARGET)
    assert model.centre_hz(16) == pytest.approx(TARGET, rel=1e-6)
    notch_hz, depth_db = model.notch(16)
    assert notch_hz == pytest.approx(TARGET, rel=1e-6)
    assert depth_db < -100
    assert model.highpass_cutoff_hz(16) == pytest.approx(TARGET, rel=1e-9)
    # a factor of 2 in the capacitance moves each of them by 2
    half = filter_model.ideal(2 * TARGET)
    assert half.centre_hz(16) == pytest.approx(2 * TARGET, rel=1e-6)
    assert half.notch(16)[0] == pytest.approx(2 * TARGET, rel=1e-6)
    assert half.highpass_cutoff_hz(16) == pytest.approx(2 * TARGET, rel=1e-9)


def test_high_pass_and_low_pass_add_to_an_all_pass():
    # (p³ + 1)/D = (p + 1)(p² − p + 1) / ((p + 1)(p² + p + 1))
    model = filter_model.ideal(TARGET)
    freq = np.logspace(0, 8, 81)
    total = model.response(16, freq, "hp") + model.response(16, freq, "lp")
    assert np.allclose(np.abs(total), 1, rtol=0, atol=1e-9)
    p = 1j * freq / TARGET
    assert np.allclose(total, (p ** 2 - p + 1) / (p ** 2 + p + 1), rtol=1e-9, atol=1e-12)


def with_gain(model, part, output, factor):
    """The model with one conveyor output's gain scaled."""
    unit = getattr(model, part)
    scaled = conveyor.Output(unit.outputs[output].gain * factor)
    return dataclasses.replace(model, **{part: dataclasses.replace(unit, outputs={**unit.outputs, output: scaled})})


@pytest.mark.parametrize("part, output, residue, least", [
    ("input", "zp3", 0.01 / math.sqrt(2), 0.005),
    ("lowpass", "zp1", 0.01 / math.sqrt(2), 0.005),
    ("tap", "zp2", 0.01, 0.01),
], ids=["high-pass term", "low-pass term", "both node-tap terms"])
def test_one_percent_weight_error_fills_the_notch(part, output, residue, least):
    # The band-reject output is left with 1 % of the term whose weight is off: p³/D and 1/D are
    # (∓1 ± j)/2 at the cutoff, and (p² + p)/D is 1. Off the cutoff the notch itself turns in
    # quadrature, so it cancels the imaginary half of the first two and the least gain is about 0.5 %.
    model = with_gain(filter_model.ideal(TARGET), part, output, 1.01)
    at_cutoff = model.response(16, TARGET, "br")[0]
    assert abs(at_cutoff) == pytest.approx(residue, rel=1e-6)
    assert model.gain_db(16, [TARGET], "br")[0] == pytest.approx(20 * math.log10(residue), abs=0.01)
    assert model.notch(16)[1] == pytest.approx(20 * math.log10(least), abs=0.05)
    # the other outputs do not see a weight of the band-reject output
    ideal = filter_model.ideal(TARGET)
    for other in ("lp", "bp", "hp"):
        assert np.allclose(model.response(16, FREQ, other), ideal.response(16, FREQ, other), rtol=1e-12, atol=1e-15)


def test_a_one_percent_notch_is_about_43_db_deep():
    model = with_gain(filter_model.ideal(TARGET), "input", "zp3", 1.01)
    assert -model.gain_db(16, [TARGET], "br")[0] == pytest.approx(43.0, abs=0.05)


@pytest.mark.parametrize("part, output, factor", [
    ("input", "zp2", 2.0), ("input", "zp3", 2.0), ("lowpass", "zp1", 2.0), ("lowpass", "zp2", 0.5),
    ("tap", "zp1", 2.0), ("tap", "zp2", 0.5),
])
def test_known_answers_catch_a_factor_of_two(part, output, factor):
    assert known_answer_misses(with_gain(filter_model.ideal(TARGET), part, output, factor))


@pytest.mark.parametrize("first, second", [
    (("input", "zp1"), ("input", "zp2")),
    (("input", "zp1"), ("input", "zp3")),
    (("lowpass", "zp1"), ("tap", "zp2")),
    (("lowpass", "zp2"), ("tap", "zp1")),
], ids=["loop and high-pass", "loop and band-reject", "band-reject terms", "low-pass and band-pass"])
def test_known_answers_catch_a_swapped_weight(first, second):
    model = filter_model.ideal(TARGET)
    gains = [getattr(model, part).outputs[output].gain for part, output in (first, second)]
    swapped = with_gain(model, *first, gains[1] / gains[0])
    swapped = with_gain(swapped, *second, gains[0] / gains[1])
    assert known_answer_misses(swapped)


def test_figures_outside_their_range_raise():
    model = filter_model.ideal(TARGET)
    with pytest.raises(ValueError):
        model.notch(16, low_hz=1e6, high_hz=1e7)
    with pytest.raises(ValueError):
        model.centre_hz(16, low_hz=1e3, high_hz=20e3)
    with pytest.raises(ValueError):
        model.highpass_cutoff_hz(16, low_hz=100e3, high_hz=1e6)


def test_unknown_output_raises():
    with pytest.raises(ValueError, match="unknown output"):
        filter_model.ideal(TARGET).response(16, [1e3], "notch")


def test_conveyor_without_a_stamped_output_raises():
    model = filter_model.ideal(TARGET)
    two_outputs = conveyor.ideal({"zp1": 3 / 4, "zp2": 1.0})
    with pytest.raises(ValueError, match="input conveyor has no output zp3"):
        dataclasses.replace(model, input=two_outputs).response(16, [1e3])


def test_output_capacitance_stays_on_its_own_output():
    # a Z output's capacitance loads the ADC's X, which sits at R_x = 0 in the ideal filter, so
    # the outputs are unchanged, but a wire load on node 2 moves every one of them
    model = filter_model.ideal(TARGET)
    loaded = dataclasses.replace(model, wiring={"iout_bp": 1e-9, "iout_br": 1e-9, "iout_hp": 1e-9})
    for output in filter_model.OUTPUTS:
        assert np.allclose(loaded.response(16, FREQ, output), model.response(16, FREQ, output), rtol=1e-12, atol=1e-15)
    node = dataclasses.replace(model, wiring={"node2": 5e-12})
    for output in filter_model.OUTPUTS:
        assert not np.allclose(node.response(16, [TARGET], output), model.response(16, [TARGET], output), rtol=1e-3)


# INJECTION

def test_injection_at_iin_is_the_response_and_at_iout_passes_straight():
    model = filter_model.ideal(TARGET)
    freq = np.array([1e3, 50e3, 200e3])
    assert np.allclose(filter_model.injection_gain(model, "iin", freq), model.response(16, freq))
    assert np.allclose(filter_model.injection_gain(model, "x_buffer", freq), model.response(16, freq))
    # the buffer turns the source's current round: it draws from iin and sources into sum
    assert np.allclose(filter_model.injection_gain(model, "sum", freq), -model.response(16, freq))
    assert np.allclose(filter_model.injection_gain(model, "x_input", freq), -model.response(16, freq))
    assert np.allclose(filter_model.injection_gain(model, "iout", freq), 1)
    for output in ("bp", "br", "hp"):
        assert np.allclose(filter_model.injection_gain(model, "iin", freq, output=output),
                           model.response(16, freq, output))
        assert np.allclose(filter_model.injection_gain(model, "iout", freq, output=output), 0)


def test_injection_into_a_node_tap_does_not_reach_iout():
    model = filter_model.ideal(TARGET)
    for node in ("x_tap1", "x_tap2"):
        assert np.all(np.abs(filter_model.injection_gain(model, node, [1e3, 50e3])) < 1e-12)


def test_injection_at_node3_at_dc():
    # At DC node 3 carries the whole input, so a current into it leaves through the 4/3 copy
    # onto iout and back through the feedback copy into iin: gain 4/3 against the input's 1.
    model = filter_model.ideal(TARGET)
    assert abs(filter_model.injection_gain(model, "node3", 1.0)) == pytest.approx(4 / 3, rel=1e-4)


def test_injection_at_unknown_node_raises():
    with pytest.raises(ValueError):
        filter_model.injection_gain(filter_model.ideal(TARGET), "node4", [1e3])


# ONE ADDED POLE

def test_one_output_pole_raises_the_cutoff_as_the_polynomial_says():
    # A pole p on integrator 1's copy into node 2 multiplies the two highest terms of
    # D(s) = sτ3·sτ2·sτ1 + sτ3·sτ2 + sτ3 + 1 by (1 + s/p).
    pole_hz = 1e6
    model = filter_model.ideal(TARGET)
    first = model.integrators[0]
    slow = dataclasses.replace(first.conveyor, outputs={**first.conveyor.outputs, "zp1": conveyor.Output(1.0, pole_hz)})
    model = dataclasses.replace(model, integrators=(dataclasses.replace(first, conveyor=slow),) + model.integrators[1:])

    tau = 1 / (2 * math.pi * TARGET * 2 * R) * R
    t1, t2, t3 = tau, 2 * tau, 4 * tau

    def denominator(s):
        return (1 + s / (2 * math.pi * pole_hz)) * (s ** 3 * t1 * t2 * t3 + s ** 2 * t2 * t3) + s * t3 + 1

    expected = butterworth_cutoff(denominator)
    assert expected / TARGET - 1 == pytest.approx(0.0512, abs=0.0005)
    assert model.cutoff_hz(16) == pytest.approx(expected, rel=1e-8)


# TRIM

def bank_filter(f_mid, parasitic_units=trim.FILTER_PARASITIC_UNITS):
    """Ideal conveyors over banks of C = U·(fixed + parasitic + code), U set for f_mid at code 16."""
    base = trim.FILTER_FIXED_UNITS + parasitic_units
    c1_mid = 1 / (2 * math.pi * f_mid * 2 * R)
    unit = c1_mid / (base + 16)
    model = filter_model.ideal(f_mid)
    integrators = tuple(
        dataclasses.replace(integrator,
                            node_capacitance={code: scale * unit * (base + code) for code in range(32)},
                            node_resistance={code: 0.0 for code in range(32)})
        for scale, integrator in zip((1, 2, 4), model.integrators))
    return dataclasses.replace(model, integrators=integrators)


@pytest.mark.parametrize("f_mid, code", [(55e3, 20), (45e3, 12)])
def test_code_from_mid_code_cutoff_both_ways(f_mid, code):
    # base 25.5 units: ideal code (25.5 + 16)·f_mid/50k − 25.5 is 20.15 above target and 11.85 below
    model = bank_filter(f_mid)
    f_model_mid, pick, f_trimmed = trim.model_pick(model)
    assert f_model_mid == pytest.approx(f_mid, rel=1e-9)
    assert pick.code == code
    assert f_trimmed == pytest.approx(trim.predict_hz(f_mid, code, parasitic_units=trim.FILTER_PARASITIC_UNITS), rel=1e-9)
    assert f_trimmed == pytest.approx(f_mid * 41.5 / (25.5 + code), rel=1e-9)

    pick_measured, f_at_code = trim.model_trimmed_hz(model, f_mid)
    assert (pick_measured.code, f_at_code) == (pick.code, pytest.approx(f_trimmed, rel=1e-12))


def test_missing_bank_code_raises():
    model = filter_model.ideal(TARGET, code=16)
    with pytest.raises(ValueError):
        model.cutoff_hz(13)


# CONVEYOR FIT

BETA, RX, GAINS, POLES = 0.99, 5.5e3, {"zp1": 1.0, "zp2": 4 / 3}, {"zp1": 3e6, "zp2": 4e6}
C_Y, G_OUT, C_OUT = 40e-15, 2e-9, 50e-15


def synthetic_runs(freq=FREQ):
    """Tables of a conveyor with known figures, as the block run writes them."""
    s = 2j * math.pi * freq
    load = 1 / R
    vx = BETA * load ** -1 / (RX + load ** -1) * np.ones_like(s)
    ix = vx * load
    drive = {"frequency": freq, "vx": vx, "ix": ix, "iy": -s * C_Y}
    for name, gain in GAINS.items():
        drive[f"i_{name}"] = gain / (1 + s / (2 * math.pi * POLES[name])) * ix
    # 1 A into X splits between R_x and R
    vx_inject = (RX * R / (RX + R)) * np.ones_like(s)
    inject = {"frequency": freq, "vx": vx_inject, "ix": vx_inject / R}
    output = {"frequency": freq, "iz": -(G_OUT + s * C_OUT)}
    return drive, inject, {"zp1": output, "zp2": output}


def test_fit_recovers_a_known_conveyor():
    fitted = conveyor.fit(*synthetic_runs())
    assert fitted.rx == pytest.approx(RX, rel=1e-9)
    assert fitted.beta == pytest.approx(BETA, rel=1e-9)
    assert fitted.y_capacitance == pytest.approx(C_Y, rel=1e-9)
    for name in GAINS:
        assert fitted.outputs[name].gain == pytest.approx(GAINS[name], rel=1e-6)
        assert fitted.outputs[name].pole_hz == pytest.approx(POLES[name], rel=1e-6)
        assert fitted.outputs[name].conductance == pytest.approx(G_OUT, rel=1e-9)
        assert fitted.outputs[name].capacitance == pytest.approx(C_OUT, rel=1e-9)


def test_fit_of_a_third_output():
    drive, inject, outputs = synthetic_runs()
    s = 2j * math.pi * FREQ
    drive["i_zp3"] = 0.98 / (1 + s / (2 * math.pi * 5e6)) * drive["ix"]
    outputs["zp3"] = {"frequency": FREQ, "iz": -(3 * G_OUT + s * 2 * C_OUT)}
    fitted = conveyor.fit(drive, inject, outputs)
    assert set(fitted.outputs) == {"zp1", "zp2", "zp3"}
    assert fitted.outputs["zp3"].gain == pytest.approx(0.98, rel=1e-6)
    assert fitted.outputs["zp3"].pole_hz == pytest.approx(5e6, rel=1e-6)
    assert fitted.outputs["zp3"].conductance == pytest.approx(3 * G_OUT, rel=1e-9)
    assert fitted.outputs["zp3"].capacitance == pytest.approx(2 * C_OUT, rel=1e-9)
    assert fitted.outputs["zp2"].gain == pytest.approx(4 / 3, rel=1e-6)
    drive.pop("i_zp3")
    with pytest.raises(ValueError, match="i_zp3"):
        conveyor.fit(drive, inject, outputs)


def test_fit_tells_the_outputs_apart():
    fitted = conveyor.fit(*synthetic_runs())
    assert fitted.outputs["zp2"].gain / fitted.outputs["zp1"].gain == pytest.approx(4 / 3, rel=1e-6)
    assert fitted.outputs["zp2"].pole_hz > fitted.outputs["zp1"].pole_hz


def test_fit_keeps_a_lead_in_the_band_as_a_zero():
    """A zero at 2 MHz under a pole pair at 8 MHz leads in the band by 1/(4 MHz) to first order,
    and still lags by about 82 degrees at 100 MHz."""
    drive, inject, outputs = synthetic_runs()
    s = 2j * math.pi * FREQ
    zero, pair = 2 * math.pi * 2e6, 2 * math.pi * 8e6
    gain = (1 + s / zero) / (1 + s / pair) ** 2
    drive["i_zp1"] = gain * drive["ix"]
    fitted = conveyor.fit(drive, inject, outputs)
    assert fitted.outputs["zp1"].pole_hz == pytest.approx(-4e6, rel=0.2)  # the band's top bends it a little
    at = np.argmin(abs(FREQ - 1e5))
    model = fitted.alpha("zp1", s[at])
    assert np.angle(model) > 0
    assert np.angle(model) == pytest.approx(np.angle(gain[at]), rel=0.2)
    assert abs(model) == pytest.approx(1.0, rel=1e-3)


def test_a_lead_keeps_its_sign_in_alpha():
    lag, lead = conveyor.Output(1.0, 1e6), conveyor.Output(1.0, -1e6)
    s = 2j * math.pi * 1e5
    assert np.angle(lag.alpha(s)) == pytest.approx(-math.atan(0.1), rel=1e-9)
    assert np.angle(lead.alpha(s)) == pytest.approx(math.atan(0.1), rel=1e-9)


def broken(change):
    drive, inject, outputs = synthetic_runs()
    change(drive, inject, outputs)
    return drive, inject, outputs


@pytest.mark.parametrize("change", [
    lambda drive, inject, outputs: drive.pop("i_zp2"),
    lambda drive, inject, outputs: inject.pop("vx"),
    lambda drive, inject, outputs: drive["vx"].__setitem__(3, np.nan),
    lambda drive, inject, outputs: drive.__setitem__("ix", drive["ix"][:-1]),
    lambda drive, inject, outputs: drive.__setitem__("frequency", drive["frequency"][::-1]),
    lambda drive, inject, outputs: inject.__setitem__("frequency", inject["frequency"] * 100),
    lambda drive, inject, outputs: drive.__setitem__("i_zp1", drive["i_zp1"].real),
    lambda drive, inject, outputs: drive.__setitem__("i_zp1", -drive["i_zp1"]),
    lambda drive, inject, outputs: drive.__setitem__("i_zp1", np.conj(drive["i_zp1"])),
    lambda drive, inject, outputs: outputs.__setitem__("zp1", {"frequency": FREQ, "iz": -outputs["zp1"]["iz"]}),
], ids=["missing output", "missing vx", "nan", "short column", "frequency downwards", "no low frequency",
        "real column", "inverted gain", "leading gain", "active output"])
def test_fit_of_garbled_data_raises(change):
    with pytest.raises(ValueError):
        conveyor.fit(*broken(change))


def test_fit_of_a_table_file_without_its_columns_raises():
    table = spice.read_table(CASES / "model_drive_no_currents.txt")
    _, inject, outputs = synthetic_runs()
    with pytest.raises(ValueError, match="no column"):
        conveyor.fit(table, inject, outputs)


def test_garbled_table_file_raises():
    with pytest.raises(spice.SpiceError):
        spice.read_table(CASES / "model_drive_garbled.txt")


# INTEGRATOR FIT

def test_integrator_fit_recovers_resistor_x_capacitance_and_bank():
    unit = conveyor.fit(*synthetic_runs())
    s = 2j * math.pi * FREQ
    resistance, x_capacitance = 51e3, 0.16e-12
    vx = 0.9 * np.ones_like(s)
    sweep = {"frequency": FREQ, "vx": vx, "i_zp1": unit.alpha("zp1", s) * vx * (1 / resistance + s * x_capacitance)}
    capacitance, series = 31e-12, 500.0
    omega = 2 * math.pi * 50e3
    bank = {16: 1j * omega * capacitance / (1 + 1j * omega * series * capacitance)}
    integrator = filter_model.fit_integrator(unit, sweep, bank, 50e3, "synthetic")
    assert integrator.resistance == pytest.approx(resistance, rel=1e-9)
    assert integrator.x_capacitance == pytest.approx(x_capacitance, rel=1e-6)
    assert integrator.node_capacitance[16] == pytest.approx(capacitance, rel=1e-9)
    assert integrator.node_resistance[16] == pytest.approx(series, rel=1e-9)


@pytest.mark.parametrize("bank", [{}, {16: complex(np.nan, 1e-5)}, {16: complex(1e-6, -1e-5)}],
                         ids=["empty", "nan", "inductive"])
def test_integrator_fit_of_a_bad_bank_raises(bank):
    unit = conveyor.fit(*synthetic_runs())
    sweep = {"frequency": FREQ, "vx": 0.9 * np.ones(FREQ.size, complex),
             "i_zp1": 0.9 / R * np.ones(FREQ.size, complex)}
    with pytest.raises(ValueError):
        filter_model.fit_integrator(unit, sweep, bank, 50e3, "synthetic")


# WIRE LOADS

def test_wire_loads_of_the_top_level():
    loads = blocks.wiring((ROOT / "benches" / "wire_loads.spice").read_text())
    expected = {"iin": 28e-15, "sum": 156e-15, "node1": 81e-15, "node2": 104e-15, "node3": 108e-15,
                "iout": 36e-15, "iout_bp": 106e-15, "iout_br": 148e-15, "iout_hp": 120e-15}
    assert loads.keys() == expected.keys()
    for node, value in expected.items():
        assert loads[node] == pytest.approx(value, rel=1e-9, abs=0), node


def test_wire_loads_add_on_one_node():
    loads = blocks.wiring("cwire_a node1 avss 0.1p\ncwire_b node1 avss 250f\ncwire_agnd analog_ground avss 1p\n")
    assert loads == {"node1": pytest.approx(0.35e-12, rel=1e-9, abs=0)}


# CONVEYOR PORTS

def test_z_outputs_of_the_conveyor_variants():
    expected = {"moccii": ["zp1", "zp2"], "moccii_input": ["zp1", "zp2", "zp3"], "moccii_feedback": ["zp1", "zp2"],
                "moccii_tap": ["zp1", "zp2"], "moccii_lowpass": ["zp1", "zp2"]}
    for variant, outputs in expected.items():
        assert blocks.z_outputs((ROOT / "cells" / f"{variant}.spice").read_text(), variant) == outputs


@pytest.mark.parametrize("text", [".subckt other y x zp1 zn ibias avdd avss\n",
                                  ".subckt moccii_tap x y zp1 zp2 zn ibias avdd avss\n",
                                  ".subckt moccii_tap y x zn ibias avdd avss\n",
                                  ".subckt moccii_tap y x zp1 zn zp2 ibias avdd avss\n"],
                         ids=["other cell", "x before y", "no z+ output", "z+ after z-"])
def test_z_outputs_of_a_garbled_cell_raise(text):
    with pytest.raises(ValueError):
        blocks.z_outputs(text, "moccii_tap")


@pytest.mark.parametrize("text", ["cwire_node9 node9 avss 0.1p\n", "cwire_iin iin agnd 0.1p\n",
                                  "cwire_iin iin avss 0.1q\n", "* no loads\n", "cwire_agnd agnd avss 0.5p\n"],
                         ids=["unknown node", "not to avss", "bad unit", "none", "agnd by its pin name"])
def test_garbled_wire_loads_raise(text):
    with pytest.raises(ValueError):
        blocks.wiring(text)
