import math

import numpy as np
import pytest

from simulation import measure

FC = 50e3


def gain_db(response):
    return 20 * np.log10(np.abs(response))


def butterworth_3(freq, cutoff=FC):
    s = 1j * freq / cutoff
    return 1 / (s**3 + 2 * s**2 + 2 * s + 1)


FREQ = np.logspace(1, 6, 501)


# CUTOFF AND SHAPE

def test_first_order_cutoff():
    rc = 1 / (1 + 1j * FREQ / FC)
    assert measure.cutoff_hz(FREQ, gain_db(rc)) == pytest.approx(FC, rel=1e-3)


def test_butterworth_cutoff_and_shape():
    gain = gain_db(butterworth_3(FREQ))
    assert measure.cutoff_hz(FREQ, gain) == pytest.approx(FC, rel=1e-3)
    assert measure.shape_error_db(FREQ, gain) < 0.01
    assert measure.dc_gain_db(FREQ, gain) == pytest.approx(0, abs=1e-9)


def test_lower_dc_gain_keeps_cutoff():
    gain = gain_db(butterworth_3(FREQ)) - 6
    assert measure.dc_gain_db(FREQ, gain) == pytest.approx(-6, abs=1e-9)
    assert measure.cutoff_hz(FREQ, gain) == pytest.approx(FC, rel=1e-3)
    assert measure.shape_error_db(FREQ, gain) < 0.01


def test_wrong_shapes_are_large():
    s = 1j * FREQ / FC
    second_order = 1 / (s**2 + math.sqrt(2) * s + 1)
    three_real_poles = 1 / (1 + s / 0.51) ** 3
    assert measure.shape_error_db(FREQ, gain_db(second_order)) > 5
    assert measure.shape_error_db(FREQ, gain_db(three_real_poles)) > 1


def test_attenuation_at_three_cutoffs():
    gain = gain_db(butterworth_3(FREQ))
    expected = 10 * math.log10(1 + 3**6)
    assert expected == pytest.approx(28.63, abs=0.005)
    assert measure.attenuation_db(FREQ, gain, 3 * FC) == pytest.approx(expected, abs=0.01)
    assert measure.attenuation_db(FREQ, gain - 6, 3 * FC) == pytest.approx(expected, abs=0.01)


def test_butterworth_formula():
    assert measure.butterworth_db(FC, FC) == pytest.approx(-10 * math.log10(2))
    assert measure.butterworth_db(2 * FC, FC, order=2) == pytest.approx(-10 * math.log10(17))


# BAD CURVES

def test_bad_curves_raise():
    gain = gain_db(butterworth_3(FREQ))
    with pytest.raises(ValueError):
        measure.cutoff_hz([], [])
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQ, gain[:-1])
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQ[::-1], gain[::-1])
    with pytest.raises(ValueError):
        measure.cutoff_hz(FREQ, np.where(FREQ > 1e3, np.nan, gain))
    with pytest.raises(ValueError, match="never falls"):
        measure.cutoff_hz(FREQ[:200], gain[:200])


def test_sweep_must_start_low():
    freq = np.logspace(math.log10(FC / 20), 6, 200)
    with pytest.raises(ValueError, match="100 times"):
        measure.dc_gain_db(freq, gain_db(butterworth_3(freq)))


def test_shape_needs_points_in_band():
    freq = np.logspace(1, 6, 26)
    with pytest.raises(ValueError, match="points"):
        measure.shape_error_db(freq, gain_db(butterworth_3(freq)))


WIDE = np.logspace(1, 8, 701)


def test_least_attenuation_of_plain_butterworth_is_at_band_start():
    gain = gain_db(butterworth_3(WIDE))
    expected = 10 * math.log10(1 + 6**6)
    assert measure.least_attenuation_db(WIDE, gain, 6 * FC, 1e8) == pytest.approx(expected, abs=0.01)


def test_least_attenuation_finds_a_stopband_rise():
    # a feedthrough term that rises with frequency and is cut off above 5 MHz
    s = 1j * WIDE
    feedthrough = 10 ** (-30 / 20) * (s / 5e6) / (1 + s / 5e6) ** 2 * 2
    gain = gain_db(butterworth_3(WIDE) + feedthrough)
    assert measure.least_attenuation_db(WIDE, gain, 3e5, 1e8) == pytest.approx(30, abs=0.2)
    assert measure.least_attenuation_db(WIDE, gain, 3e5, 1e6) > 36


def test_least_attenuation_picks_the_worse_of_two_peaks_in_either_order():
    s = 1j * WIDE
    low = 10 ** (-35 / 20) * 2 * (s / 1e6) / (1 + s / 1e6) ** 2
    high = 10 ** (-45 / 20) * 2 * (s / 2e7) / (1 + s / 2e7) ** 2
    first = gain_db(butterworth_3(WIDE) + low + high)
    second = gain_db(butterworth_3(WIDE) + 10 ** (-10 / 20) * low + 10 ** (10 / 20) * high)
    assert measure.least_attenuation_db(WIDE, first, 3e5, 1e8) == pytest.approx(35, abs=0.3)
    assert measure.least_attenuation_db(WIDE, second, 3e5, 1e8) == pytest.approx(35, abs=0.3)


def test_least_attenuation_needs_the_whole_band():
    freq = WIDE[WIDE <= 1e7]
    with pytest.raises(ValueError, match="outside"):
        measure.least_attenuation_db(freq, gain_db(butterworth_3(freq)), 3e5, 1e8)
    with pytest.raises(ValueError, match="upwards"):
        measure.least_attenuation_db(WIDE, gain_db(butterworth_3(WIDE)), 1e8, 3e5)


def test_attenuation_outside_data_raises():
    freq = FREQ[FREQ <= 1e5]
    with pytest.raises(ValueError, match="outside"):
        measure.attenuation_db(freq, gain_db(butterworth_3(freq)))


# BAND-PASS, BAND-REJECT AND HIGH-PASS

def biquad(freq, numerator, q=1.0, cutoff=FC):
    s = 1j * freq / cutoff
    return numerator(s) / (s**2 + s / q + 1)


def test_band_pass_of_the_filter_output():
    centre, peak, q = measure.band_pass(FREQ, gain_db(biquad(FREQ, lambda s: s)))
    assert centre == pytest.approx(FC, rel=1e-3)
    assert peak == pytest.approx(0, abs=0.01)
    assert q == pytest.approx(1, rel=1e-2)


def test_band_pass_follows_centre_gain_and_q():
    centre, peak, q = measure.band_pass(FREQ, gain_db(biquad(FREQ, lambda s: s, q=2, cutoff=2 * FC)) + 6)
    assert centre == pytest.approx(2 * FC, rel=1e-3)
    assert peak == pytest.approx(6 + 20 * math.log10(2), abs=0.01)
    assert q == pytest.approx(2, rel=1e-2)


def test_band_pass_edges_are_the_half_power_points():
    # s/(s^2 + s + 1) is 3.01 dB down at 0.618 and 1.618 times the centre
    gain = gain_db(biquad(FREQ, lambda s: s))
    level = measure.gain_at_db(FREQ, gain, 0.618 * FC)
    assert level == pytest.approx(-measure.HALF_POWER_DB, abs=0.02)
    assert measure.gain_at_db(FREQ, gain, 1.618 * FC) == pytest.approx(level, abs=0.02)


def test_band_pass_peak_at_an_end_raises():
    with pytest.raises(ValueError):
        measure.band_pass(FREQ, gain_db(butterworth_3(FREQ)))


def test_band_pass_without_an_upper_edge_raises():
    freq = np.logspace(3, math.log10(1.05 * FC), 101)
    with pytest.raises(ValueError):
        measure.band_pass(freq, gain_db(biquad(freq, lambda s: s, q=5)))


FINE = np.linspace(0.9 * FC, 1.1 * FC, 4001)


def test_notch_of_a_known_depth():
    # (s^2 + eps s + 1)/(s^2 + s + 1) is eps at the cutoff: 1 % leaves 40 dB
    freq, gain = measure.merged_curve((FREQ, gain_db(biquad(FREQ, lambda s: s**2 + 0.01 * s + 1))),
                                      (FINE, gain_db(biquad(FINE, lambda s: s**2 + 0.01 * s + 1))))
    where, depth = measure.notch(freq, gain, FC / 2, 2 * FC)
    assert where == pytest.approx(FC, rel=1e-3)
    assert depth == pytest.approx(40, abs=0.1)


def test_notch_moves_with_its_zero():
    numerator = lambda s: s**2 + 0.03 * s + 1 / 1.21
    fine = np.linspace(0.8 * FC, 1.2 * FC, 4001)
    freq, gain = measure.merged_curve((FREQ, gain_db(biquad(FREQ, numerator))), (fine, gain_db(biquad(fine, numerator))))
    where, depth = measure.notch(freq, gain, FC / 2, 2 * FC)
    assert where == pytest.approx(FC / 1.1, rel=1e-3)
    assert 20 < depth < 40


def test_notch_outside_its_band_is_not_taken():
    # a second, deeper null far above the band must not be read as the notch
    numerator = lambda s: (s**2 + 0.01 * s + 1) * (1 + 0.001 * s / 10 + (s / 10) ** 2)
    high = np.linspace(9.9 * FC, 10.1 * FC, 2001)
    freq, gain = measure.merged_curve(*((f, gain_db(biquad(f, numerator))) for f in (FREQ, FINE, high)))
    assert measure.notch(freq, gain, FC / 2, 2 * FC)[0] == pytest.approx(FC, rel=1e-3)
    assert measure.notch(freq, gain, FC / 2, 15 * FC)[0] == pytest.approx(10 * FC, rel=1e-3)


def test_notch_band_outside_the_data_raises():
    with pytest.raises(ValueError):
        measure.notch(FREQ, gain_db(biquad(FREQ, lambda s: s**2 + 1)), FC / 2, 2e6)


def test_notch_at_an_end_raises():
    with pytest.raises(ValueError):
        measure.notch(FREQ, gain_db(butterworth_3(FREQ)), FC / 2, 2 * FC)


def test_notch_needs_a_low_start():
    freq = np.logspace(math.log10(FC / 10), 6, 201)
    with pytest.raises(ValueError):
        measure.notch(freq, gain_db(biquad(freq, lambda s: s**2 + 0.01 * s + 1)), FC / 2, 2 * FC)


def test_merged_curve_sorts_and_drops_repeats():
    freq, gain = measure.merged_curve(([1.0, 3.0, 5.0], [0.0, -1.0, -2.0]), ([2.0, 3.0], [9.0, 7.0]))
    assert list(freq) == [1.0, 2.0, 3.0, 5.0]
    assert list(gain) == [0.0, 9.0, -1.0, -2.0]


def test_high_pass_corner_of_the_filter_output():
    s = 1j * FREQ / FC
    high_pass = s**3 / (s**3 + 2 * s**2 + 2 * s + 1)
    assert measure.high_pass_corner_hz(FREQ, gain_db(high_pass)) == pytest.approx(FC, rel=1e-3)
    assert measure.high_pass_corner_hz(FREQ, gain_db(high_pass) - 6, passband_db=-6) == pytest.approx(FC, rel=1e-3)
    s = s / 2
    assert measure.high_pass_corner_hz(FREQ, gain_db(s**3 / (s**3 + 2 * s**2 + 2 * s + 1))) == pytest.approx(2 * FC, rel=1e-3)
    with pytest.raises(ValueError):
        measure.high_pass_corner_hz(FREQ, gain_db(high_pass) - 6)


def test_high_pass_corner_of_a_low_pass_raises():
    with pytest.raises(ValueError):
        measure.high_pass_corner_hz(FREQ, gain_db(butterworth_3(FREQ)))


def test_high_pass_that_never_rises_raises():
    s = 1j * FREQ / (1e7)
    with pytest.raises(ValueError):
        measure.high_pass_corner_hz(FREQ, gain_db(s**3 / (s**3 + 2 * s**2 + 2 * s + 1)))


def test_other_outputs_of_garbled_curves_raise():
    gain = gain_db(biquad(FREQ, lambda s: s))
    for function in (measure.band_pass, lambda f, g: measure.notch(f, g, FC / 2, 2 * FC), measure.high_pass_corner_hz):
        with pytest.raises(ValueError):
            function(FREQ[::-1], gain)
        with pytest.raises(ValueError):
            function(FREQ, np.where(FREQ > FC, np.nan, gain))


# THD

F0 = 10e3
PERIODS = 5


def tone(second=0.0, third=0.0, f0=F0, fundamental=1.0):
    # Uneven steps stand in for the simulator's own time points.
    rng = np.random.default_rng(1)
    steps = rng.uniform(0.5, 1.5, 8 * 200) / (200 * f0)
    time = np.concatenate([[0], np.cumsum(steps)])
    phase = 2 * np.pi * f0 * time
    signal = 0.3 + fundamental * np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.sin(3 * phase + 1.1)
    return time, signal


def test_thd_second_harmonic():
    assert measure.thd_db(*tone(second=0.01), F0, PERIODS) == pytest.approx(-40.0, abs=0.1)


def test_thd_third_harmonic():
    expected = 20 * math.log10(0.003)
    assert expected == pytest.approx(-50.46, abs=0.005)
    assert measure.thd_db(*tone(third=0.003), F0, PERIODS) == pytest.approx(expected, abs=0.1)


def test_thd_swapped_amplitudes_positive():
    assert measure.thd_db(*tone(second=1.0, fundamental=0.01), F0, PERIODS) > 30


def test_thd_wrong_f0():
    time, signal = tone(second=0.01)
    for f0 in (F0 / 2, 2 * F0):
        try:
            result = measure.thd_db(time, signal, f0, 2)
        except ValueError:
            continue
        assert abs(result + 40) > 10


def test_thd_short_or_coarse_record_raises():
    time, signal = tone()
    with pytest.raises(ValueError, match="shorter"):
        measure.thd_db(time, signal, F0, 9)
    with pytest.raises(ValueError, match="samples a period"):
        measure.thd_db(time[::12], signal[::12], F0, PERIODS)


# SETTLING

TAU = 1e-6
TIME = np.linspace(0, 10 * TAU, 20001)


def test_settle_rising_step():
    signal = 1 - np.exp(-TIME / TAU)
    assert measure.settle_time(TIME, signal, 1.0, 0.02) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_falling_step():
    signal = 1 + 2 * np.exp(-TIME / TAU)
    assert measure.settle_time(TIME, signal, 1.0, 0.02) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_settle_negative_target():
    signal = -3 * (1 - np.exp(-TIME / TAU))
    assert measure.settle_time(TIME, signal, -3.0, 0.02) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_settle_never():
    signal = 0.9 * (1 - np.exp(-TIME / TAU))
    assert measure.settle_time(TIME, signal, 1.0, 0.02) is None


def test_settle_leaves_band_again():
    # in the band from 2 to 4 us, out by 6 us, back for good at 8 us
    time = np.array([0, 2, 4, 6, 8, 10]) * 1e-6
    signal = np.array([0, 1, 1, 1.1, 1, 1])
    assert measure.settle_time(time, signal, 1.0, 0.02) == pytest.approx(7.6e-6, rel=1e-9)


def test_settle_bad_input_raises():
    with pytest.raises(ValueError):
        measure.settle_time(TIME, TIME, 0.0, 0.02)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 1.0, 0.02)


# WORST OF RUNS

def test_worst_abs_both_orders():
    assert measure.worst_abs([0.4, 1.2]) == 1.2
    assert measure.worst_abs([1.2, 0.4]) == 1.2
    assert measure.worst_abs([0.5, -2.0, 1.5]) == -2.0
    assert measure.worst_abs([1.5, -2.0, 0.5]) == -2.0


def test_worst_abs_bad_input_raises():
    with pytest.raises(ValueError):
        measure.worst_abs([])
    with pytest.raises(ValueError):
        measure.worst_abs([1.0, float("nan")])


# TONE AMPLITUDE

def test_tone_amplitude_known_and_harmonic_ignored():
    time = np.linspace(0, 5e-4, 5001)
    signal = 1.5e-6 * np.sin(2 * np.pi * 10e3 * time) + 0.3e-6 * np.sin(2 * np.pi * 20e3 * time) + 0.2e-6
    assert measure.tone_amplitude(time, signal, 10e3, 3) == pytest.approx(1.5e-6, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 20e3, 6) == pytest.approx(0.3e-6, rel=1e-3)


def test_tone_amplitude_short_record_raises():
    time = np.linspace(0, 1e-4, 1001)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 3)


# PEAK SWING

def test_peak_swing_known_and_offset_ignored():
    time = np.linspace(0, 2e-4, 8001)
    signal = 1.4 + 0.15 * np.sin(2 * np.pi * 45e3 * time)
    assert measure.peak_swing(time, signal, 45e3, 3) == pytest.approx(0.15, rel=1e-3)
    assert measure.peak_swing(time, 2 * signal, 45e3, 3) == pytest.approx(0.30, rel=1e-3)


def test_peak_swing_short_record_raises():
    time = np.linspace(0, 2e-5, 101)
    with pytest.raises(ValueError):
        measure.peak_swing(time, np.sin(2 * np.pi * 45e3 * time), 45e3, 3)


# SOURCE SHIFT AND PIN CODE

def test_shift_is_a_percentage_of_the_reference_either_way():
    assert measure.shift_pct(50e3, 51e3) == pytest.approx(2.0)
    assert measure.shift_pct(50e3, 49e3) == pytest.approx(2.0)
    assert measure.shift_pct(51e3, 50e3) == pytest.approx(100 / 51)


@pytest.mark.parametrize("reference, other", [(0, 50e3), (50e3, -1), (math.nan, 50e3), (50e3, math.inf)])
def test_shift_of_a_bad_frequency_raises(reference, other):
    with pytest.raises(ValueError):
        measure.shift_pct(reference, other)


@pytest.mark.parametrize("levels, code", [
    ([3.3, 0, 0, 0, 0], 16), ([0, 0, 0, 0, 3.3], 1), ([0, 0.9, 3.3, 3.3, 0.9], 6), ([3.2] * 5, 31)])
def test_pin_code_reads_the_most_significant_pin_first(levels, code):
    assert measure.pin_code(levels, 3.3) == code


@pytest.mark.parametrize("levels, high", [([1.65, 0, 0, 0, 0], 3.3), ([0, 0, math.nan, 0, 0], 3.3), ([0] * 5, 0)])
def test_pin_code_of_an_undecided_level_raises(levels, high):
    with pytest.raises(ValueError):
        measure.pin_code(levels, high)


# START-UP EXCURSION

def test_quiet_after_times_the_last_exit_from_the_band():
    time = np.linspace(0, 200e-6, 2001)
    decay = 5e-6 * np.exp(-time / 10e-6)
    # 5 uA·exp(-t/10 us) falls to 0.5 uA at 10·ln(10) us and to 0.05 uA at 10·ln(100) us
    assert measure.quiet_after(time, decay, 0.5e-6, 200e-6) == pytest.approx(23.026e-6, rel=2e-3)
    assert measure.quiet_after(time, -decay, 0.05e-6, 200e-6) == pytest.approx(46.052e-6, rel=2e-3)
    assert measure.quiet_after(time, 2 * decay, 0.5e-6, 200e-6) == pytest.approx(29.957e-6, rel=2e-3)


def test_quiet_after_counts_a_late_swing_not_the_first_entry():
    time = np.linspace(0, 200e-6, 2001)
    signal = np.where((time > 60e-6) & (time < 70e-6), 1e-6, 0.0) + 5e-6 * np.exp(-time / 5e-6)
    assert measure.quiet_after(time, signal, 0.5e-6, 200e-6) == pytest.approx(70e-6, abs=0.2e-6)
    assert measure.quiet_after(time, np.zeros_like(time), 0.5e-6, 200e-6) == 0.0


@pytest.mark.parametrize("case", ["still moving", "end outside", "zero band", "nan"])
def test_quiet_after_of_a_bad_record_raises(case):
    time = np.linspace(0, 200e-6, 2001)
    signal = 5e-6 * np.exp(-time / 10e-6)
    band, end = 0.5e-6, 200e-6
    if case == "still moving":
        signal = 1e-6 * np.sin(2 * np.pi * 10e3 * time)
    elif case == "end outside":
        end = 300e-6
    elif case == "zero band":
        band = 0.0
    elif case == "nan":
        signal[5] = np.nan
    with pytest.raises(ValueError):
        measure.quiet_after(time, signal, band, end)
