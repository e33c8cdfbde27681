"""Waveform and sweep arithmetic shared by the benches."""

import math

import numpy as np

from measure.common import MeasureError


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated onto the edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time vector is too short or not increasing")
    tolerance = 1e-6 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasureError(
            f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"not the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return window_time, window_values


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def average(time, values, start, stop):
    window_time, window_values = window(time, values, start, stop)
    return float(np.sum(trapezoid_weights(window_time) * window_values) / (stop - start))


def _least_squares(time, values, start, stop, tones):
    """Weighted fit of mean, slope and a cosine and sine per tone over the window.

    Returns the window's samples, their weights, the basis and the coefficients.
    """
    window_time, window_values = window(time, values, start, stop)
    if window_time.size < 4 + 4 * len(tones):
        raise MeasureError(f"only {window_time.size} samples in the fit window")
    center = 0.5 * (start + stop)
    columns = [np.ones_like(window_time), (window_time - center) / (stop - start)]
    for tone in tones:
        phase = 2 * math.pi * tone * (window_time - start)
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    weights = trapezoid_weights(window_time)
    root_weights = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root_weights[:, None], window_values * root_weights, rcond=None)
    return window_values, weights, basis, solution


def residual_rms(time, values, start, stop, tones=()):
    """RMS of what is left over the window once mean, slope and the given tones are fitted out."""
    window_values, weights, basis, solution = _least_squares(time, values, start, stop, tuple(tones))
    residual = window_values - basis @ solution
    return float(np.sqrt(np.sum(weights * residual ** 2) / (stop - start)))


def fit_tone(time, values, frequency, start, stop, spurs=()):
    """Fit mean, slope and a tone at frequency over the window by least squares.

    Returns (amplitude, phase in degrees) for x(t) = A cos(2 pi f t + phi). The
    samples are weighted by their share of the window, so uneven time steps count
    as the continuous-time fit would. Strong tones at the spur frequencies are fitted
    alongside, because over a short window part of any tone leaks into the slope
    term and from there into the wanted tone.
    """
    frequencies = [frequency] + [spur for spur in spurs if abs(spur - frequency) > 1e-9 * frequency]
    _, _, _, solution = _least_squares(time, values, start, stop, frequencies)
    cosine, sine = solution[2], solution[3]
    phase = math.degrees(math.atan2(-sine, cosine)) - 360.0 * frequency * start
    return float(math.hypot(cosine, sine)), float(wrap_degrees(phase))


def tone_amplitudes(time, values, frequencies, start, stop):
    """Amplitudes of several tones fitted together with mean and slope over the window, in the given order."""
    _, _, _, solution = _least_squares(time, values, start, stop, tuple(frequencies))
    return [float(math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])) for index in range(len(frequencies))]


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def quadrature_error(phase_i, phase_q):
    """Magnitude of the deviation of phi_q - phi_i from +90 degrees."""
    return abs(wrap_degrees(phase_q - phase_i - 90.0))


def bandwidth(frequency, magnitude):
    """Frequency where |H| first falls 3 dB below its value at the lowest frequency.

    Returns None when the response stays within 3 dB over the whole sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequency.size < 2 or magnitude[0] <= 0:
        raise MeasureError("response sweep is too short or zero at its first point")
    level_db = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level_db < -10 * math.log10(2))[0]
    if below.size == 0:
        return None
    index = below[0]
    low, high = level_db[index - 1], level_db[index]
    fraction = (-10 * math.log10(2) - low) / (high - low)
    log_frequency = np.log10(frequency[index - 1]) + fraction * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    return float(10 ** log_frequency)


def peaking_db(magnitude):
    """Largest |H| over |H| at the first (lowest) frequency, in dB, never below 0."""
    magnitude = np.abs(np.asarray(magnitude))
    if magnitude.size < 1 or magnitude[0] <= 0:
        raise MeasureError("response sweep is empty or zero at its first point")
    return float(20 * np.log10(np.max(magnitude) / magnitude[0]))


def band(frequency, low, high):
    """Mask of sweep points from low to high, ends included."""
    frequency = np.asarray(frequency, dtype=float)
    tolerance = 1e-9 * high
    mask = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if not np.any(mask):
        raise MeasureError(f"no sweep point from {low:g} to {high:g} Hz")
    return mask
