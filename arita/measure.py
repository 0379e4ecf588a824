# ==============================================================================
# measure.py   Measurements on simulated responses and waveforms
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


def _arrays(*vectors):
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    length = len(arrays[0])
    if length < 3:
        raise MeasurementError("too few points")
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasurementError("vectors differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("non-finite value in input")
    return arrays


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def _crossing(x0, y0, x1, y1, level):
    """Frequency where the dB response crosses level.

    The inverse power gain of a tuned response is nearly quadratic near its
    edges, so it is interpolated rather than the dB value, which keeps coarse
    sweeps accurate.
    """
    inverse0, inverse1, target = (10 ** (-value / 10) for value in (y0, y1, level))
    fraction = (target - inverse0) / (inverse1 - inverse0)
    return float(x0 + fraction * (x1 - x0))


def passband(freq, gain_db):
    """Peak gain and the -3 dB edges around the peak.

    Returns a dict with peak_db, f_peak, f_low, f_high, centre (the mean of
    the edges) and bandwidth. Fails when an edge lies outside the sweep.
    """
    freq, gain_db = _arrays(freq, gain_db)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequency must rise and be positive")

    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0

    low = peak
    while low > 0 and gain_db[low] > level:
        low -= 1
    high = peak
    while high < len(freq) - 1 and gain_db[high] > level:
        high += 1
    if gain_db[low] > level or gain_db[high] > level:
        raise MeasurementError("a -3 dB edge lies outside the sweep")

    f_low = _crossing(freq[low], gain_db[low], freq[low + 1], gain_db[low + 1], level)
    f_high = _crossing(freq[high - 1], gain_db[high - 1], freq[high], gain_db[high], level)
    return {
        "peak_db": float(gain_db[peak]),
        "f_peak": float(freq[peak]),
        "f_low": f_low,
        "f_high": f_high,
        "centre": 0.5 * (f_low + f_high),
        "bandwidth": f_high - f_low,
    }


def gain_at(freq, gain_db, at):
    """Gain in dB at one frequency, interpolated in log f."""
    freq, gain_db = _arrays(freq, gain_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(freq), gain_db))


def rejection(freq, gain_db, at):
    """Midband (peak) gain less the gain at one frequency, in dB."""
    band = passband(freq, gain_db)
    return band["peak_db"] - gain_at(freq, gain_db, at)


def least(values):
    """Least of a set of figures, with the key that gave it."""
    if not values:
        raise MeasurementError("nothing to pick from")
    key = min(values, key=lambda name: values[name])
    value = values[key]
    if not np.isfinite(value):
        raise MeasurementError(f"{key} is not finite")
    return key, float(value)


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def _window(time, signal, start, stop):
    time, signal = _arrays(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("window lies outside the record")
    return time, signal


def fundamental(time, signal, frequency, cycles):
    """Amplitude of one tone over the last whole cycles of a record."""
    return float(abs(phasor(time, signal, frequency, cycles)))


def phasor(time, signal, frequency, cycles):
    """Complex amplitude of one tone over the last whole cycles, as a cosine phasor."""
    time, signal = _arrays(time, signal)
    stop = time[-1]
    start = stop - cycles / frequency
    time, signal = _window(time, signal, start, stop)
    points = max(64 * cycles, 1024)
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    real = 2 * np.mean(samples * np.cos(phase))
    imag = 2 * np.mean(samples * np.sin(phase))
    return complex(real, -imag)


def fourier_gain_db(time, source, output, frequency, cycles):
    """Gain of the fundamental from source to output, in dB."""
    a_in = fundamental(time, source, frequency, cycles)
    a_out = fundamental(time, output, frequency, cycles)
    if a_in <= 0 or a_out <= 0:
        raise MeasurementError("no fundamental in the record")
    return float(20 * np.log10(a_out / a_in))


def average(time, signal, start, stop):
    """Time average of a signal over a window, by the trapezoid rule."""
    time, signal = _window(time, signal, start, stop)
    grid = np.linspace(start, stop, 4096)
    values = np.interp(grid, time, signal)
    return float(np.mean(0.5 * (values[:-1] + values[1:])))


def power_mw(time, supply_current, vdd, start, stop):
    """Mean supply power in mW; current flows out of the supply's + node."""
    current = average(time, supply_current, start, stop)
    return float(abs(current) * vdd * 1e3)


def decay_db(time, signal, step_time, early, late):
    """Decay of ringing after a step, in dB.

    The peak deviation from the final value over `early` seconds after the
    step is compared with the peak deviation over the last `late` seconds.
    """
    time, signal = _arrays(time, signal)
    if step_time + early > time[-1] - late:
        raise MeasurementError("record too short for the two windows")
    final = np.median(signal[time >= time[-1] - late])
    deviation = np.abs(signal - final)
    first = deviation[(time >= step_time) & (time <= step_time + early)]
    last = deviation[time >= time[-1] - late]
    if first.size == 0 or last.size == 0:
        raise MeasurementError("empty window")
    peak_first = float(np.max(first))
    peak_last = float(np.max(last))
    if peak_first <= 0:
        raise MeasurementError("no response to the step")
    return float(20 * np.log10(peak_first / max(peak_last, peak_first * 1e-6)))


def settle_time(time, signal, start, tolerance=0.02, hold=0.2):
    """Time after `start` from which the signal stays within a share of its final value.

    The settled stretch must last at least `hold` of the time after `start`,
    so a record that ends mid-transition is not taken as settled.
    """
    time, signal = _arrays(time, signal)
    if start >= time[-1]:
        raise MeasurementError("start lies after the record")
    final = signal[-1]
    if final == 0:
        raise MeasurementError("final value is zero")
    outside = np.abs(signal - final) > tolerance * abs(final)
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    settled = time[late[-1] + 1] if late[-1] + 1 < len(time) else time[-1]
    if time[-1] - settled < hold * (time[-1] - start):
        raise MeasurementError("signal never settles")
    return float(settled - start)


def compression_point(amplitude_in, amplitude_out, drop_db=1.0):
    """Output amplitude where the gain has fallen by drop_db from its small-signal value."""
    point_in, small = _compression(amplitude_in, amplitude_out, drop_db)
    return float(point_in * 10 ** ((small - drop_db) / 20))


def compression_input(amplitude_in, amplitude_out, drop_db=1.0):
    """Input amplitude where the gain has fallen by drop_db from its small-signal value."""
    return float(_compression(amplitude_in, amplitude_out, drop_db)[0])


def at_level(amplitude_in, values, level):
    """A figure interpolated in log amplitude at one input level."""
    amplitude_in, values = _arrays(amplitude_in, values)
    if not amplitude_in[0] <= level <= amplitude_in[-1]:
        raise MeasurementError("level lies outside the sweep")
    return float(np.interp(np.log(level), np.log(amplitude_in), values))


def _compression(amplitude_in, amplitude_out, drop_db):
    amplitude_in, amplitude_out = _arrays(amplitude_in, amplitude_out)
    if np.any(np.diff(amplitude_in) <= 0) or amplitude_in[0] <= 0:
        raise MeasurementError("input amplitudes must rise and be positive")
    gain = 20 * np.log10(amplitude_out / amplitude_in)
    small = gain[0]
    below = np.nonzero(gain <= small - drop_db)[0]
    if below.size == 0:
        raise MeasurementError("no compression within the sweep")
    k = below[0]
    fraction = (small - drop_db - gain[k - 1]) / (gain[k] - gain[k - 1])
    log_in = np.log(amplitude_in[k - 1]) + fraction * (np.log(amplitude_in[k]) - np.log(amplitude_in[k - 1]))
    return float(np.exp(log_in)), float(small)
