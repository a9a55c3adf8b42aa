"""Noise integration, loop gain and gain error."""

import numpy as np

from .waves import MeasurementError


def band_rms(frequency, density, low, high):
    """RMS value of a noise density (V/sqrt(Hz)) from low to high, integrating its square on a log grid.

    The density is interpolated in log-log between the simulator's points.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or frequency[0] > low or frequency[-1] < high:
        raise MeasurementError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    if np.any(frequency <= 0) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a spectrum needs rising positive frequencies and no negative density")
    grid = np.geomspace(low, high, 2001)
    floor = np.maximum(density, 1e-30)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.sqrt(np.trapezoid(values ** 2, grid)))


def referred(density, transfer):
    """Output noise divided point by point by the magnitude of a transfer function."""
    magnitude = np.abs(np.asarray(transfer))
    if np.any(magnitude == 0):
        raise MeasurementError("the transfer is zero at some frequency")
    return np.asarray(density, float) / magnitude


def phase_margin(frequency, loop):
    """Phase margin (degrees) and unity-gain frequency of a complex loop gain T(f).

    T is the return ratio, positive at low frequency for negative feedback. The margin is 180 degrees plus
    its phase where its magnitude falls through one; where it falls through one more than once, the
    crossing with the least margin counts.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    magnitude = np.abs(loop)
    if len(frequency) < 2 or magnitude[0] <= 1:
        raise MeasurementError("the loop gain is not above one at the lowest frequency")
    phase = np.unwrap(np.angle(loop))
    if not -np.pi / 2 < phase[0] < np.pi / 2:
        raise MeasurementError("the loop gain is not positive at low frequency: positive feedback or a wrong sign")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0] + 1
    if len(falls) == 0:
        raise MeasurementError("the loop gain never falls to one")
    found = []
    for index in falls:
        f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
        m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
        weight = m0 / (m0 - m1)
        crossing = phase[index - 1] + weight * (phase[index] - phase[index - 1])
        found.append((float(180 + np.degrees(crossing)), float(np.exp(f0 + weight * (f1 - f0)))))
    return min(found)


def corner_below(frequency, gain, reference):
    """Highest frequency below reference where |gain| is 3 dB under its value at reference."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(gain))
    if not frequency[0] < reference < frequency[-1]:
        raise MeasurementError("the reference frequency lies outside the sweep")
    level = np.interp(np.log(reference), np.log(frequency), magnitude) / np.sqrt(2)
    below = np.nonzero((frequency < reference) & (magnitude < level))[0]
    if len(below) == 0:
        raise MeasurementError("the gain never falls 3 dB below the reference in the sweep")
    index = below[-1]
    f0, f1, m0, m1 = np.log(frequency[index]), np.log(frequency[index + 1]), magnitude[index], magnitude[index + 1]
    return float(np.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0)))


def corner_above(frequency, gain, reference):
    """Lowest frequency above reference where |gain| is 3 dB under its value at reference."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(gain))
    if not frequency[0] < reference < frequency[-1]:
        raise MeasurementError("the reference frequency lies outside the sweep")
    level = np.interp(np.log(reference), np.log(frequency), magnitude) / np.sqrt(2)
    above = np.nonzero((frequency > reference) & (magnitude < level))[0]
    if len(above) == 0:
        raise MeasurementError("the gain never falls 3 dB above the reference in the sweep")
    index = above[0]
    f0, f1, m0, m1 = np.log(frequency[index - 1]), np.log(frequency[index]), magnitude[index - 1], magnitude[index]
    return float(np.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0)))


def phase_deg(frequency, response, reference):
    """Unwrapped phase of a complex response in degrees, within +-180 at the reference frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if len(frequency) < 2 or len(frequency) != len(response) or np.any(frequency <= 0):
        raise MeasurementError("a response needs at least two positive frequencies, one for each point")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasurementError("the response is zero or not finite at some frequency")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError("the reference frequency lies outside the sweep")
    phase = np.unwrap(np.angle(response))
    index = int(np.argmin(np.abs(np.log(frequency / reference))))
    turns = np.round((phase[index] - np.angle(response[index])) / (2 * np.pi))
    return np.degrees(phase - 2 * np.pi * turns)


def sine_amplitude(time, value, frequency):
    """Amplitude of the component at frequency, fitted by least squares over whole periods."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    period = 1 / frequency
    cycles = np.floor((time[-1] - time[0]) / period)
    if cycles < 1:
        raise MeasurementError("the record holds less than one period")
    window = time >= time[-1] - cycles * period
    t, v = time[window], value[window]
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t), np.ones_like(t)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def gain_error_pct(time, source, copy, frequency):
    """100 |1 - copy / source| from the fitted amplitudes at frequency."""
    reference = sine_amplitude(time, source, frequency)
    if reference == 0:
        raise MeasurementError("the source has no component at that frequency")
    return 100 * abs(1 - sine_amplitude(time, copy, frequency) / reference)
