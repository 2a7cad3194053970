import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)


def _curve(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape:
        raise ValueError("frequency and gain must be 1-D arrays of equal length")
    if freq.size < 2:
        raise ValueError("the curve needs at least two points")
    if np.isnan(freq).any() or np.isnan(gain_db).any():
        raise ValueError("the curve holds NaN")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    return freq, gain_db


def _gain_at(freq, gain_db, at_hz):
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{at_hz:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log(at_hz), np.log(freq), gain_db))


def _crossing(freq, gain_db, level, start, step):
    """Frequency at which the curve, walked from index start in the direction step, first falls to level."""
    i = start
    while 0 <= i + step < freq.size:
        if gain_db[i + step] <= level:
            fraction = (gain_db[i] - level) / (gain_db[i] - gain_db[i + step])
            return math.exp(math.log(freq[i]) + fraction * math.log(freq[i + step] / freq[i]))
        i += step
    side = "below" if step < 0 else "above"
    raise ValueError(f"the gain never falls to {level:.3f} dB {side} {freq[start]:g} Hz")


def _falls_to(freq, gain_db, level):
    """First frequency at which the curve falls to level, interpolated on log frequency."""
    if gain_db[0] <= level:
        raise ValueError(f"the gain at {freq[0]:g} Hz is already at or below {level:.3f} dB")
    return _crossing(freq, gain_db, level, 0, 1)


# AC FIGURES

def dc_gain_db(freq, gain_db):
    """Gain at the lowest frequency, which must lie 100 times below the cutoff."""
    freq, gain_db = _curve(freq, gain_db)
    cutoff = _falls_to(freq, gain_db, gain_db[0] - HALF_POWER_DB)
    if freq[0] > cutoff / 100:
        raise ValueError(f"lowest frequency {freq[0]:g} Hz is not 100 times below the cutoff {cutoff:g} Hz")
    return float(gain_db[0])


def cutoff_hz(freq, gain_db):
    """First -3.01 dB point, interpolated on log frequency."""
    freq, gain_db = _curve(freq, gain_db)
    return _falls_to(freq, gain_db, dc_gain_db(freq, gain_db) - HALF_POWER_DB)


def shift_pct(reference_hz, other_hz):
    """Distance of other_hz from reference_hz, in percent of the reference."""
    for value in (reference_hz, other_hz):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"frequency {value!r} is not a positive number")
    return 100 * abs(other_hz / reference_hz - 1)


def butterworth_db(freq, cutoff, order=3):
    return -10 * np.log10(1 + (np.asarray(freq, dtype=float) / cutoff) ** (2 * order))


def shape_error_db(freq, gain_db):
    """Largest departure from the third-order Butterworth over 0.1 to 3 times the cutoff."""
    freq, gain_db = _curve(freq, gain_db)
    cutoff = cutoff_hz(freq, gain_db)
    inside = (freq >= 0.1 * cutoff) & (freq <= 3 * cutoff)
    if inside.sum() < 10:
        raise ValueError(f"only {inside.sum()} points between 0.1 and 3 times the cutoff")
    relative = gain_db[inside] - dc_gain_db(freq, gain_db)
    return float(np.max(np.abs(relative - butterworth_db(freq[inside], cutoff))))


def shape_grid(cutoff, points_per_decade=200):
    """Frequencies from cutoff/200 to 10·cutoff, on which a model's curve is read for shape_error_db."""
    return np.logspace(math.log10(cutoff / 200), math.log10(cutoff * 10),
                       int(round(math.log10(2000) * points_per_decade)) + 1)


def attenuation_db(freq, gain_db, at_hz=150e3):
    freq, gain_db = _curve(freq, gain_db)
    return dc_gain_db(freq, gain_db) - _gain_at(freq, gain_db, at_hz)


def least_attenuation_db(freq, gain_db, low_hz, high_hz):
    """Smallest of dc gain minus gain over low_hz to high_hz, both ends inside the data."""
    freq, gain_db = _curve(freq, gain_db)
    if not low_hz < high_hz:
        raise ValueError("the band must run upwards")
    inside = (freq > low_hz) & (freq < high_hz)
    peak = max([_gain_at(freq, gain_db, low_hz), _gain_at(freq, gain_db, high_hz)] + list(gain_db[inside]))
    return dc_gain_db(freq, gain_db) - float(peak)


# BAND-PASS, BAND-REJECT AND HIGH-PASS OUTPUTS

def gain_at_db(freq, gain_db, at_hz):
    freq, gain_db = _curve(freq, gain_db)
    return _gain_at(freq, gain_db, at_hz)


def band_pass(freq, gain_db):
    """Centre (geometric mean of the points 3.01 dB below the peak), peak gain and Q (centre over bandwidth)."""
    freq, gain_db = _curve(freq, gain_db)
    peak = int(np.argmax(gain_db))
    if peak in (0, freq.size - 1):
        raise ValueError(f"the peak lies at an end of the data ({freq[peak]:g} Hz)")
    level = gain_db[peak] - HALF_POWER_DB
    low = _crossing(freq, gain_db, level, peak, -1)
    high = _crossing(freq, gain_db, level, peak, 1)
    centre = math.sqrt(low * high)
    return centre, float(gain_db[peak]), centre / (high - low)


def notch(freq, gain_db, low_hz, high_hz):
    """Frequency of the least gain between low_hz and high_hz, and its depth below the gain at the lowest frequency.

    The depth is only as good as the points near the null, so the curve needs a fine sweep there.
    """
    freq, gain_db = _curve(freq, gain_db)
    if not freq[0] < low_hz < high_hz < freq[-1]:
        raise ValueError(f"the band {low_hz:g} to {high_hz:g} Hz must lie inside the data")
    inside = np.nonzero((freq >= low_hz) & (freq <= high_hz))[0]
    least = int(inside[np.argmin(gain_db[inside])])
    if least in (inside[0], inside[-1]):
        raise ValueError(f"the least gain lies at an end of the band ({freq[least]:g} Hz)")
    if freq[0] > freq[least] / 100:
        raise ValueError(f"lowest frequency {freq[0]:g} Hz is not 100 times below the notch {freq[least]:g} Hz")
    return float(freq[least]), float(gain_db[0] - gain_db[least])


def high_pass_corner_hz(freq, gain_db, passband_db=0.0):
    """Lowest frequency at which the gain rises to 3.01 dB under the nominal passband gain."""
    freq, gain_db = _curve(freq, gain_db)
    level = passband_db - HALF_POWER_DB
    if gain_db[0] >= level:
        raise ValueError(f"the gain at {freq[0]:g} Hz is already within 3 dB of the passband")
    # a rise through the level is a fall of the negated curve
    try:
        return _crossing(freq, -gain_db, -level, 0, 1)
    except ValueError:
        raise ValueError(f"the gain never rises to {level:.3f} dB") from None


def merged_curve(*curves):
    """One curve from sweeps of the same run, sorted on frequency; a repeated frequency keeps its first value."""
    freq = np.concatenate([np.asarray(f, dtype=float) for f, _ in curves])
    gain_db = np.concatenate([np.asarray(g, dtype=float) for _, g in curves])
    order = np.argsort(freq, kind="stable")
    freq, gain_db = freq[order], gain_db[order]
    keep = np.concatenate([[True], np.diff(freq) > 0])
    return freq[keep], gain_db[keep]


# TRANSIENT FIGURES

def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if time.size == 0:
        raise ValueError("empty record")
    if np.isnan(time).any() or np.isnan(signal).any():
        raise ValueError("the record holds NaN")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, signal


def _last_periods(time, signal, f0, periods):
    """The last whole periods of f0, resampled uniformly, and the number of periods."""
    time, signal = _record(time, signal)
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("f0 must be positive and periods a whole number")
    periods = int(periods)
    period = 1 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods of {f0:g} Hz")

    # original density
    samples = np.count_nonzero(time >= start)
    if samples < 20 * periods:
        raise ValueError(f"{samples / periods:.1f} samples a period, at least 20 needed")

    per_period = max(64, math.ceil(samples / periods))
    uniform = start + np.arange(per_period * periods) * (period / per_period)
    return np.interp(uniform, time, signal), periods


def thd_db(time, signal, f0, periods):
    """Harmonics 2 to 10 against the fundamental over the last whole periods, in dB."""
    resampled, periods = _last_periods(time, signal, f0, periods)
    spectrum = np.abs(np.fft.rfft(resampled - resampled.mean())) ** 2

    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no fundamental in the record")
    harmonics = spectrum[periods * np.arange(2, 11)].sum()
    return float(10 * math.log10(harmonics / fundamental))


def tone_amplitude(time, signal, f0, periods):
    """Peak amplitude of the f0 component over the last whole periods."""
    resampled, periods = _last_periods(time, signal, f0, periods)
    return float(2 * np.abs(np.fft.rfft(resampled)[periods]) / resampled.size)


def peak_swing(time, signal, f0, periods):
    """Half the peak-to-peak excursion over the last whole periods."""
    time, signal = _record(time, signal)
    if f0 <= 0 or periods < 1:
        raise ValueError("f0 and periods must be positive")
    start = time[-1] - periods / f0
    if start < time[0]:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods of {f0:g} Hz")
    window = signal[time >= start]
    return float((window.max() - window.min()) / 2)


def settle_time(time, signal, target, tolerance):
    """First time from which |signal - target| <= tolerance * |target| to the end, or None."""
    time, signal = _record(time, signal)
    if target == 0:
        raise ValueError("target 0 has no relative band")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    band = tolerance * abs(target)
    error = signal - target
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return float(time[0])
    i = outside[-1]
    if i == time.size - 1:
        return None

    # crossing of the band edge
    edge = math.copysign(band, error[i])
    fraction = (error[i] - edge) / (error[i] - error[i + 1])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def quiet_after(time, signal, band, end):
    """Last time before end at which |signal| leaves the band, interpolated; 0 if it never does.

    The signal must stay inside the band for the last tenth of the window, so a record that is
    still moving at end fails instead of reading as settled.
    """
    time, signal = _record(time, signal)
    if band <= 0:
        raise ValueError("the band must be positive")
    if not time[0] < end <= time[-1]:
        raise ValueError(f"end {end:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = time <= end
    time, signal = time[inside], signal[inside]
    outside = np.nonzero(np.abs(signal) > band)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if time[i] > end - 0.1 * (end - time[0]) or i == time.size - 1:
        raise ValueError(f"the signal is still outside {band:g} at {time[i]:g} s, too near the end {end:g} s")
    edge = math.copysign(band, signal[i])
    fraction = (signal[i] - edge) / (signal[i] - signal[i + 1])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def settle_time_to_reference(time, signal, reference_time, reference, event, band, hold):
    """Time after event from which |signal - reference| <= band to the end of the record.

    The reference is interpolated onto the signal's time points. A signal that is outside the
    band at the end, or inside it for less than hold at the end, never settled: ValueError.
    """
    time, signal = _record(time, signal)
    reference_time, reference = _record(reference_time, reference)
    if not band > 0:
        raise ValueError("band must be positive")
    if not hold >= 0:
        raise ValueError("hold must not be negative")
    if not time[0] <= event < time[-1]:
        raise ValueError(f"event at {event:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    if reference_time[0] > event or reference_time[-1] < time[-1]:
        raise ValueError(f"the reference ({reference_time[0]:g} to {reference_time[-1]:g} s) does not cover "
                         f"the record from the event at {event:g} s to its end at {time[-1]:g} s")

    # error from the event on
    after = time >= event
    time = time[after]
    error = signal[after] - np.interp(time, reference_time, reference)

    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        settled = event
    elif outside[-1] == time.size - 1:
        raise ValueError(f"the signal is still {abs(error[-1]):g} from the reference at the end of the record")
    else:
        # crossing of the band edge
        i = outside[-1]
        edge = math.copysign(band, error[i])
        fraction = (error[i] - edge) / (error[i] - error[i + 1])
        settled = time[i] + fraction * (time[i + 1] - time[i])

    if time[-1] - settled < hold:
        raise ValueError(f"inside the band for only {time[-1] - settled:g} s at the end of the record, "
                         f"less than the {hold:g} s needed to call it settled")
    return float(settled - event)


# WORST OF SEVERAL RUNS

def pin_code(levels, high):
    """Code on the trim pins, most significant first, each pin within 30 % of a rail."""
    if not (math.isfinite(high) and high > 0):
        raise ValueError(f"pin supply {high!r} is not a positive number")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise ValueError(f"pin level {level!r} is not finite")
        if 0.3 * high < level < 0.7 * high:
            raise ValueError(f"pin level {level:.3f} V lies between the logic levels of a {high:g} V supply")
        code = 2 * code + (level >= 0.7 * high)
    return code


def worst_abs(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN among the values")
    return max(values, key=abs)


# TRIM BANK

BANK_CODES = 32


def _bank(capacitance):
    if np.iscomplexobj(capacitance):
        raise ValueError("capacitance must be real")
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.shape != (BANK_CODES,):
        raise ValueError(f"the bank needs one capacitance for each of codes 0 to {BANK_CODES - 1}, "
                         f"got shape {capacitance.shape}")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise ValueError("every capacitance must be finite and positive")
    if capacitance[-1] <= capacitance[0]:
        raise ValueError(f"capacitance does not grow from code 0 to code {BANK_CODES - 1}")
    return capacitance


def bank_step_error_units(capacitance):
    """max |C(k) - (C(0) + k*step)| / step over the codes, with step = (C(31) - C(0)) / 31."""
    capacitance = _bank(capacitance)
    code = np.arange(BANK_CODES)
    step = (capacitance[-1] - capacitance[0]) / (BANK_CODES - 1)
    line = capacitance[0] + code * step
    return float(np.max(np.abs(capacitance - line)) / step)


def bank_span(capacitance):
    """C(31) / C(0)."""
    capacitance = _bank(capacitance)
    return float(capacitance[-1] / capacitance[0])


# SUPPLY REJECTION

FULL_SCALE_A = 2e-6
RIPPLE_V = 10e-3
SUPPLY_BAND_HZ = (10, 50e3)


def supply_rejection_curve_db(freq, transfer):
    """20·log10 of (full scale over ripple) against |iout / v(avdd)|, in dB at every frequency."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if freq.ndim != 1 or freq.shape != transfer.shape:
        raise ValueError("frequency and transfer must be 1-D arrays of equal length")
    if freq.size < 2:
        raise ValueError("the transfer needs at least two points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ValueError("the transfer is zero at some frequency, so the supply carries no ac")
    return freq, 20 * math.log10(FULL_SCALE_A / RIPPLE_V) - 20 * np.log10(magnitude)


def supply_rejection_db(freq, transfer, at_hz):
    """Rejection at one frequency inside the data, interpolated on log frequency."""
    freq, rejection = supply_rejection_curve_db(freq, transfer)
    return _gain_at(freq, rejection, at_hz)


def least_supply_rejection(freq, transfer, low_hz=SUPPLY_BAND_HZ[0], high_hz=SUPPLY_BAND_HZ[1]):
    """Least rejection over low_hz to high_hz and the frequency where it falls, both band ends inside the data."""
    freq, rejection = supply_rejection_curve_db(freq, transfer)
    if not low_hz < high_hz:
        raise ValueError("the band must run upwards")
    inside = (freq >= low_hz) & (freq <= high_hz)
    if inside.sum() < 10:
        raise ValueError(f"only {inside.sum()} points between {low_hz:g} and {high_hz:g} Hz")

    # Both ends are interpolated, so a rising transfer is read at the band edge, not at the next point out.
    candidates = [(_gain_at(freq, rejection, at), float(at)) for at in (low_hz, high_hz)]
    candidates += [(float(value), float(at)) for at, value in zip(freq[inside], rejection[inside])]
    return min(candidates)
