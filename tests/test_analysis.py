import math

import numpy as np
import pytest

from measure import analysis
from measure.common import MeasureError

IF_FREQUENCY = 40e6
START, STOP = 30e-9, 55e-9


def uneven_time(seed=1, stop=55e-9, step=2e-12):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(1.6 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


@pytest.mark.parametrize("phase", [0.0, 45.0, 90.0, -135.0])
def test_fit_recovers_tone_under_ramp_and_offset(phase):
    time = uneven_time()
    amplitude = 3e-3
    values = 1.2 + 4e6 * time + amplitude * np.cos(2 * np.pi * IF_FREQUENCY * time + np.radians(phase))
    fitted, fitted_phase = analysis.fit_tone(time, values, IF_FREQUENCY, START, STOP)
    assert abs(20 * math.log10(fitted / amplitude)) < 0.01
    assert abs(analysis.wrap_degrees(fitted_phase - phase)) < 0.1


def test_fit_ignores_rf_feedthrough():
    time = uneven_time()
    values = 1e-3 * np.cos(2 * np.pi * IF_FREQUENCY * time) + 5e-3 * np.sin(2 * np.pi * 5.8e9 * time)
    fitted, _ = analysis.fit_tone(time, values, IF_FREQUENCY, START, STOP, spurs=[5.76e9, 5.8e9])
    assert abs(20 * math.log10(fitted / 1e-3)) < 0.01


def test_unfitted_feedthrough_leaks_through_the_slope():
    time = uneven_time()
    values = 1e-3 * np.cos(2 * np.pi * IF_FREQUENCY * time) + 5e-3 * np.sin(2 * np.pi * 5.8e9 * time)
    fitted, _ = analysis.fit_tone(time, values, IF_FREQUENCY, START, STOP)
    assert abs(20 * math.log10(fitted / 1e-3)) > 0.1


def test_plain_detrend_would_fail():
    # one IF period, sine phase: a detrend alone removes most of the tone
    time = np.linspace(START, STOP, 2001)
    values = np.sin(2 * np.pi * IF_FREQUENCY * (time - START))
    detrended = values - np.polyval(np.polyfit(time, values, 1), time)
    assert np.dot(detrended, values) / np.dot(values, values) == pytest.approx(0.39, abs=0.01)
    fitted, phase = analysis.fit_tone(time, values, IF_FREQUENCY, START, STOP)
    assert fitted == pytest.approx(1.0, abs=1e-4)
    assert analysis.wrap_degrees(phase - (-90.0 - 360 * IF_FREQUENCY * START)) == pytest.approx(0.0, abs=0.01)


def test_window_outside_run_fails():
    time = np.linspace(0, 40e-9, 1000)
    with pytest.raises(MeasureError, match="window"):
        analysis.fit_tone(time, np.zeros_like(time), IF_FREQUENCY, START, STOP)


def test_average_uses_time_weights():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    values = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    assert analysis.average(time, values, 0.5, 2.5) == pytest.approx(1.5)


@pytest.mark.parametrize("phase_i, phase_q, expected", [
    (0, 90, 0), (45, 135, 0), (170, -100, 0), (0, 93, 3), (0, 87, 3),
    (0, -90, 180), (90, 0, 180), (0, 270, 180), (0, 450, 0), (10, 100.5, 0.5),
])
def test_quadrature_error(phase_i, phase_q, expected):
    assert analysis.quadrature_error(phase_i, phase_q) == pytest.approx(expected)


def first_order(frequency, corner):
    return 2.0 / (1 + 1j * frequency / corner)


def test_bandwidth_of_first_order_response():
    frequency = np.logspace(6, 10, 81)
    assert analysis.bandwidth(frequency, first_order(frequency, 150e6)) == pytest.approx(150e6, rel=0.01)


def test_bandwidth_none_when_flat():
    frequency = np.logspace(6, 8, 21)
    assert analysis.bandwidth(frequency, np.ones(21)) is None


def test_peaking_of_resonant_response():
    frequency = np.logspace(6, 10.3, 400)
    corner, damping = 2e9, 0.3
    ratio = frequency / corner
    response = 1 / (1 - ratio ** 2 + 2j * damping * ratio)
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert analysis.peaking_db(response) == pytest.approx(expected, abs=0.05)


def test_peaking_is_zero_for_falling_response():
    frequency = np.logspace(6, 10, 41)
    assert analysis.peaking_db(first_order(frequency, 1e8)) == 0.0


def test_band_includes_both_ends():
    frequency = np.linspace(5.5e9, 6.0e9, 51)
    mask = analysis.band(frequency, 5.6e9, 5.9e9)
    assert mask.sum() == 31
    with pytest.raises(MeasureError, match="no sweep point"):
        analysis.band(frequency, 7e9, 8e9)


def test_residual_rms_sees_an_oscillation_beside_lo_harmonics():
    time = np.linspace(0, 25e-9, 50001)
    harmonics = 1.43 + 0.01 * np.cos(2 * np.pi * 11.52e9 * time) + 0.005 * np.sin(2 * np.pi * 23.04e9 * time)
    oscillation = 0.3 * np.sin(2 * np.pi * 26.5e9 * time)
    tones = (11.52e9, 23.04e9)
    assert analysis.residual_rms(time, harmonics, 0, 25e-9, tones) == pytest.approx(0, abs=1e-6)
    assert analysis.residual_rms(time, harmonics + oscillation, 0, 25e-9, tones) == pytest.approx(
        0.3 / np.sqrt(2), rel=0.02)


def test_residual_rms_without_tones_is_ripple_about_the_mean():
    time = np.linspace(0, 25e-9, 20001)
    values = 1.4 + 0.2 * np.sin(2 * np.pi * 5.76e9 * time)
    assert analysis.residual_rms(time, values, 0, 25e-9) == pytest.approx(0.2 / np.sqrt(2), rel=1e-3)
