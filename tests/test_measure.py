# ==============================================================================
# test_measure.py   Measurements against signals with known answers
# ==============================================================================

import numpy as np
import pytest

from arita import measure
from arita.measure import MeasurementError


def second_order_bandpass(freq, centre, bandwidth, peak_db):
    """Single tuned stage: exact -3 dB edges at centre*(sqrt(1+1/(4Q^2)) -+ 1/(2Q))."""
    q = centre / bandwidth
    x = q * (freq / centre - centre / freq)
    return peak_db - 10 * np.log10(1 + x**2)


FREQ = np.logspace(np.log10(50e6), np.log10(1e9), 4001)


def test_passband_of_tuned_stage():
    gain = second_order_bandpass(FREQ, 200e6, 30e6, 25.0)
    band = measure.passband(FREQ, gain)
    assert band["peak_db"] == pytest.approx(25.0, abs=1e-3)
    # -3.0 dB is x^2 = 10^0.3 - 1, a little inside x = 1
    x_edge = np.sqrt(10**0.3 - 1)
    assert band["bandwidth"] == pytest.approx(30e6 * x_edge, rel=1e-3)
    # edges are geometric about 200 MHz, so their mean sits just above it
    q = 200e6 / 30e6
    expected_centre = 200e6 * np.sqrt(1 + x_edge**2 / (4 * q * q))
    assert band["centre"] == pytest.approx(expected_centre, rel=1e-3)
    assert band["f_low"] < band["f_high"]


def test_passband_coarse_sweep():
    freq = np.logspace(8, np.log10(4e8), 61)
    gain = second_order_bandpass(freq, 200e6, 30e6, 25.0)
    band = measure.passband(freq, gain)
    assert band["bandwidth"] == pytest.approx(30e6 * np.sqrt(10**0.3 - 1), rel=1e-2)


def test_passband_edge_outside_sweep_fails():
    gain = second_order_bandpass(FREQ, 200e6, 30e6, 25.0)
    inside = (FREQ > 190e6) & (FREQ < 400e6)
    with pytest.raises(MeasurementError):
        measure.passband(FREQ[inside], gain[inside])


def test_passband_rejects_garbled_input():
    gain = second_order_bandpass(FREQ, 200e6, 30e6, 25.0)
    gain[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.passband(FREQ, gain)
    with pytest.raises(MeasurementError):
        measure.passband(FREQ[::-1], gain)
    with pytest.raises(MeasurementError):
        measure.passband(FREQ, gain[:-1])


def test_rejection_known_answer():
    gain = second_order_bandpass(FREQ, 200e6, 20e6, 20.0)
    q = 10.0
    for at in (100e6, 400e6):
        x = q * (at / 200e6 - 200e6 / at)
        assert measure.rejection(FREQ, gain, at) == pytest.approx(10 * np.log10(1 + x * x), abs=0.01)
    with pytest.raises(MeasurementError):
        measure.rejection(FREQ, gain, 2e9)


def test_least_picks_in_both_orders():
    assert measure.least({"a": 3.0, "b": -1.0}) == ("b", -1.0)
    assert measure.least({"b": -1.0, "a": 3.0}) == ("b", -1.0)
    with pytest.raises(MeasurementError):
        measure.least({})
    with pytest.raises(MeasurementError):
        measure.least({"a": float("nan")})


def tone(amplitude, frequency=200e6, cycles=40, offset=0.3, phase=0.7):
    time = np.linspace(0, cycles / frequency, cycles * 200 + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_fourier_gain_known_answer():
    time, source = tone(0.002)
    _, output = tone(0.02, phase=-1.0)
    assert measure.fourier_gain_db(time, source, output, 200e6, 20) == pytest.approx(20.0, abs=0.01)
    assert measure.fourier_gain_db(time, output, source, 200e6, 20) == pytest.approx(-20.0, abs=0.01)


def test_fourier_square_wave_fundamental():
    time = np.linspace(0, 40 / 200e6, 40 * 400 + 1)
    square = np.where(np.sin(2 * np.pi * 200e6 * time) >= 0, 1.0, -1.0)
    assert measure.fundamental(time, square, 200e6, 20) == pytest.approx(4 / np.pi, rel=0.01)


def test_fourier_record_too_short_fails():
    time, source = tone(0.002, cycles=10)
    with pytest.raises(MeasurementError):
        measure.fourier_gain_db(time, source, source, 200e6, 20)


def test_power_sign_and_value():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.power_mw(time, current, 1.8, 0.2e-6, 1e-6) == pytest.approx(3.6, rel=1e-9)
    current[time > 0.5e-6] = -4e-3
    assert measure.power_mw(time, current, 1.8, 0.0, 1e-6) == pytest.approx(5.4, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.power_mw(time, current, 1.8, 0.5e-6, 2e-6)


def ringing(time, step, tau, frequency=200e6):
    after = np.clip(time - step, 0, None)
    return np.where(time >= step, 1 - np.exp(-after / tau) * np.cos(2 * np.pi * frequency * after), 0.0)


def test_decay_known_answer():
    time = np.linspace(0, 400e-9, 80001)
    tau = 60e-9
    signal = ringing(time, 10e-9, tau)
    # peak of the first window is 1; the last 20 ns start 370 ns after the step
    expected = 20 * np.log10(1 / np.exp(-370e-9 / tau))
    assert measure.decay_db(time, signal, 10e-9, 20e-9, 20e-9) == pytest.approx(expected, rel=0.02)


def test_decay_of_growing_ringing_is_negative():
    time = np.linspace(0, 400e-9, 80001)
    after = np.clip(time - 10e-9, 0, None)
    growing = np.exp(after / 100e-9) * np.sin(2 * np.pi * 200e6 * after)
    assert measure.decay_db(time, growing, 10e-9, 20e-9, 20e-9) < 0


def test_settle_known_answer():
    time = np.linspace(0, 100e-6, 100001)
    tau = 2e-6
    signal = 1e-5 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    expected = tau * np.log(1 / 0.02)
    assert measure.settle_time(time, signal, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settle_never_settling_fails():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(np.arange(1001) % 2 == 0, 1.0, 2.0)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, signal, 1e-6)


def test_compression_known_answer():
    # out = a*in - b*in^3 loses 1 dB where b*in^2/a = 1 - 10^(-1/20)
    a, b = 10.0, 1000.0
    amplitude_in = np.logspace(-4, -1.3, 200)
    amplitude_out = a * amplitude_in - b * amplitude_in**3
    point_in = np.sqrt((1 - 10 ** (-1 / 20)) * a / b)
    expected = point_in * a * 10 ** (-1 / 20)
    assert measure.compression_point(amplitude_in, amplitude_out) == pytest.approx(expected, rel=0.01)


def test_compression_not_reached_fails():
    amplitude_in = np.logspace(-4, -2, 20)
    with pytest.raises(MeasurementError):
        measure.compression_point(amplitude_in, 10 * amplitude_in)


def test_phasor_phase_sign():
    time = np.linspace(0, 40 / 200e6, 40 * 200 + 1)
    lagging = 0.3 * np.cos(2 * np.pi * 200e6 * time - 0.5)
    tone = measure.phasor(time, lagging, 200e6, 20)
    assert abs(tone) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(tone) == pytest.approx(-0.5, abs=1e-3)
