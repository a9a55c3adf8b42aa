"""Behavioural model of the receiver, with its parameters taken from block runs at one corner.

The carrier enters as its envelope, the peak amplitude A at RFIN in volts.

    detector     vdet - vbase = U_T ln I0(kappa A / U_T), slope A^2 for small A, kappa^2 = 4 U_T slope,
                 through a fast pole, with det_slow_share of it through a slow pole instead
    amplifier    bb - vbase = gain (vdet - vbase), one high-pass and one low-pass pole, clipped to
                 bb_low_v and bb_high_v when they are given
    comparator   DOUT rises above rise_trip_v and falls below fall_trip_v, each edge after its delay
    noise        the density at the comparator's first stage, referred to the detector, through the
                 amplifier's response and the first stage's pole (comp_pole_hz), added at bb
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

from .waves import MeasurementError

BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
KELVIN = 273.15

SCALARS = ("temp_c", "det_slope_v_per_v2", "det_pole_hz", "det_slow_pole_hz", "det_slow_share", "gain_v_per_v",
           "highpass_hz", "lowpass_hz", "rise_trip_v", "fall_trip_v", "delay_rise_s", "delay_fall_s")
SPECTRUM = ("noise_hz", "noise_v_per_rthz")
RANGE = ("bb_low_v", "bb_high_v")      # optional output range of bb about the baseline
OPTIONAL = (*RANGE, "comp_pole_hz")


# PARAMETERS

def check_parameters(parameters):
    """Raise when a parameter is missing, not a finite number or of the wrong sign or order."""
    missing = [name for name in (*SCALARS, *SPECTRUM) if name not in parameters]
    if missing:
        raise MeasurementError(f"model parameters lack {', '.join(missing)}")
    for name in SCALARS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not a finite number: {value!r}")
    for name in ("det_slope_v_per_v2", "det_pole_hz", "det_slow_pole_hz", "gain_v_per_v", "highpass_hz", "lowpass_hz",
                 "rise_trip_v"):
        if parameters[name] <= 0:
            raise MeasurementError(f"model parameter {name} must be positive, not {parameters[name]}")
    for name in ("delay_rise_s", "delay_fall_s"):
        if parameters[name] < 0:
            raise MeasurementError(f"model parameter {name} must not be negative")
    if not 0 <= parameters["det_slow_share"] < 1:
        raise MeasurementError("the detector's slow share must lie from 0 up to 1")
    if not parameters["highpass_hz"] < parameters["lowpass_hz"]:
        raise MeasurementError("the amplifier's high-pass corner must lie below its low-pass corner")
    if not 0 < parameters["fall_trip_v"] < parameters["rise_trip_v"]:
        raise MeasurementError("the falling trip must lie between the baseline and the rising trip")
    frequency = np.asarray(parameters["noise_hz"], float)
    density = np.asarray(parameters["noise_v_per_rthz"], float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("the noise spectrum needs two equal lists of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("the noise spectrum needs rising positive frequencies and no negative density")
    if "comp_pole_hz" in parameters:
        pole = parameters["comp_pole_hz"]
        if isinstance(pole, bool) or not isinstance(pole, (int, float)) or not math.isfinite(pole) or pole <= 0:
            raise MeasurementError(f"model parameter comp_pole_hz must be a positive number, not {pole!r}")
    low, high = parameters.get("bb_low_v", -math.inf), parameters.get("bb_high_v", math.inf)
    if not low < 0 < high:
        raise MeasurementError("the output range must hold the baseline")
    return parameters


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(parameters, dict):
        raise MeasurementError(f"{path} does not hold a table of parameters")
    return check_parameters(parameters)


def save_parameters(parameters, path):
    check_parameters(parameters)
    plain = {name: (list(map(float, value)) if name in SPECTRUM else float(value)) for name, value in parameters.items()
             if name in (*SCALARS, *SPECTRUM, *OPTIONAL)}
    Path(path).write_text(json.dumps(plain, indent=1) + "\n")


# DETECTOR

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def kappa(slope, temp_c):
    """Gate coupling of the follower law that has this small-signal slope (V/V^2)."""
    return math.sqrt(4 * thermal_voltage(temp_c) * slope)


def detector_law(amplitude, slope, temp_c):
    """Rise of vdet above vbase (V) for a steady carrier of peak amplitude (V) at RFIN."""
    thermal = thermal_voltage(temp_c)
    argument = kappa(slope, temp_c) * np.abs(np.asarray(amplitude, float)) / thermal
    return thermal * (np.log(special.i0e(argument)) + argument)


def fit_slope(amplitudes, rises, temp_c):
    """Least-squares slope (V/V^2) of the follower law through measured (amplitude, rise) points."""
    amplitudes, rises = np.asarray(amplitudes, float), np.asarray(rises, float)
    if len(amplitudes) < 1 or amplitudes.shape != rises.shape:
        raise MeasurementError("the detector fit needs equal lists of amplitudes and rises")
    if np.any(amplitudes <= 0) or np.any(rises <= 0):
        raise MeasurementError("a detector rise is zero or negative: the follower does not rise with the carrier")
    guesses = rises / amplitudes ** 2
    grid = np.geomspace(guesses.min() / 3, guesses.max() * 3, 400)
    errors = [np.sum((detector_law(amplitudes, slope, temp_c) / rises - 1) ** 2) for slope in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        middle = [low + (high - low) / 3, high - (high - low) / 3]
        values = [np.sum((detector_law(amplitudes, slope, temp_c) / rises - 1) ** 2) for slope in middle]
        low, high = (low, middle[1]) if values[0] < values[1] else (middle[0], high)
    return 0.5 * (low + high)


# FILTERS

def lowpass(values, corner_hz, step_s):
    """First-order low-pass at corner_hz, matched at the pole, starting at rest at the first value."""
    decay = math.exp(-2 * math.pi * corner_hz * step_s)
    values = np.asarray(values, float)
    out, _ = signal.lfilter([1 - decay], [1, -decay], values - values[0], zi=[0.0])
    return out + values[0]


def highpass(values, corner_hz, step_s):
    """First-order high-pass at corner_hz, starting settled on the first value (output zero)."""
    decay = math.exp(-2 * math.pi * corner_hz * step_s)
    values = np.asarray(values, float)
    out, _ = signal.lfilter([decay, -decay], [1, -decay], values - values[0], zi=[0.0])
    return out


def amplifier_response(frequency, parameters):
    """Complex gain from the detector's output to bb at each frequency (Hz)."""
    s = 1j * np.asarray(frequency, float)
    high, low = parameters["highpass_hz"], parameters["lowpass_hz"]
    return parameters["gain_v_per_v"] * (s / high) / (1 + s / high) / (1 + s / low)


def comparator_response(frequency, parameters):
    """Response of the comparator's first stage, one at low frequency; one where no pole is given."""
    frequency = np.asarray(frequency, float)
    if "comp_pole_hz" not in parameters:
        return np.ones(frequency.shape)
    return 1 / (1 + 1j * frequency / parameters["comp_pole_hz"])


def noise_response(frequency, parameters):
    """Magnitude from the detector-referred noise to the comparator's input, referred to bb."""
    return np.abs(amplifier_response(frequency, parameters)) * np.abs(comparator_response(frequency, parameters))


def detector_response(static, fast_hz, slow_hz, slow_share, step_s):
    """The law's output through the detector's poles: the fast one, and the slow one for its share."""
    fast = lowpass(static, fast_hz, step_s)
    return fast if slow_share == 0 else (1 - slow_share) * fast + slow_share * lowpass(static, slow_hz, step_s)


def fit_poles(time, envelope, rise, slope, temp_c, step_s=10e-9):
    """Fast pole (Hz), slow pole (Hz) and slow share of the detector that best match a measured rise (V).

    The record is resampled onto a uniform grid. A coarse grid of poles between 1 kHz and 10 MHz and of
    shares from 0 to 0.6 gives the start, which a simplex search on the squared error then refines.
    """
    time, envelope, rise = (np.asarray(values, float) for values in (time, envelope, rise))
    if len(time) < 10 or not (time.shape == envelope.shape == rise.shape) or np.any(np.diff(time) < 0):
        raise MeasurementError("the detector's step record needs rising times and equal columns")
    grid = np.arange(time[0], time[-1], step_s)
    static = detector_law(np.interp(grid, time, envelope), slope, temp_c)
    measured = np.interp(grid, time, rise)
    scale = float(np.sum(measured ** 2)) or 1.0

    def error(point):
        fast, slow, share = np.exp(point[0]), np.exp(point[1]), point[2]
        if not (1e3 <= slow <= fast <= 10e6 and 0 <= share <= 0.9):
            return 1e9
        return float(np.sum((detector_response(static, fast, slow, share, step_s) - measured) ** 2)) / scale

    starts = [(np.log(fast), np.log(slow), share) for fast in np.geomspace(3e3, 3e6, 13)
              for slow in np.geomspace(1e3, 1e6, 13) if slow <= fast for share in np.linspace(0, 0.6, 7)]
    best = min(starts, key=error)
    result = optimize.minimize(error, best, method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-10, "maxiter": 2000})
    fast, slow, share = float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])
    if not (1e3 < slow <= fast < 10e6):
        raise MeasurementError("the detector's poles lie outside 1 kHz to 10 MHz")
    return fast, slow, max(share, 0.0)


# NOISE

def density_at(frequency, parameters):
    """Detector-referred noise density (V/sqrt(Hz)), log-log between points.

    It is held flat below the first point and is zero above the last, which the .noise sweep did not
    reach.
    """
    points = np.log(np.asarray(parameters["noise_hz"], float))
    floor = np.log(np.maximum(np.asarray(parameters["noise_v_per_rthz"], float), 1e-30))
    frequency = np.asarray(frequency, float)
    inside = np.exp(np.interp(np.log(np.clip(frequency, np.exp(points[0]), np.exp(points[-1]))), points, floor))
    return np.where(frequency <= np.exp(points[-1]) * (1 + 1e-9), inside, 0.0)


def shaped_noise(count, step_s, density, seed):
    """A seeded Gaussian record of count samples whose one-sided density is density(f) (V/sqrt(Hz))."""
    generator = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, step_s)
    scale = np.zeros(len(frequency))
    scale[1:] = np.asarray(density(frequency[1:]), float) * np.sqrt(count / (2 * step_s))
    if count % 2 == 0:
        scale[-1] = 0.0
    spectrum = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency))) / np.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def detector_noise(count, step_s, parameters, seed):
    return shaped_noise(count, step_s, lambda frequency: density_at(frequency, parameters), seed)


def baseband_noise(count, step_s, parameters, seed):
    """The noise that the comparator decides on, referred to bb, as a seeded record."""
    return shaped_noise(count, step_s, lambda frequency: density_at(frequency, parameters)
                        * noise_response(frequency, parameters), seed)


def baseband_moments(parameters, points=4000):
    """rms (V) and Rice's rms frequency (Hz) of the comparator's noise referred to bb, over the .noise sweep."""
    frequency = np.geomspace(parameters["noise_hz"][0], parameters["noise_hz"][-1], points)
    power = (density_at(frequency, parameters) * noise_response(frequency, parameters)) ** 2
    variance = np.trapezoid(power, frequency)
    return math.sqrt(variance), math.sqrt(np.trapezoid(frequency ** 2 * power, frequency) / variance)


def rice_rate_per_hour(level_v, parameters):
    """Upward crossings of level_v by the comparator's noise referred to bb, per hour, by Rice's formula."""
    sigma, rms_frequency = baseband_moments(parameters)
    return 3600 * rms_frequency * math.exp(-level_v ** 2 / (2 * sigma ** 2))


# COMPARATOR

def hysteresis(values, rise, fall, start=0):
    """Comparator state: 1 from where values exceed rise until they fall below fall, else 0."""
    values = np.asarray(values, float)
    events = np.where(values > rise, 1, np.where(values < fall, 0, -1))
    index = np.where(events >= 0, np.arange(len(values)), -1)
    index = np.maximum.accumulate(index)
    return np.where(index >= 0, events[np.maximum(index, 0)], start).astype(int)


def delayed(time, state, delay_rise, delay_fall):
    """Edge times of a 0/1 state after each edge's own delay, with pulses that vanish dropped.

    Returns a list of (time, +1 or -1) in order, starting from a low state.
    """
    edges = []
    for index in np.flatnonzero(np.diff(state)) + 1:
        direction = 1 if state[index] > state[index - 1] else -1
        moment = time[index] + (delay_rise if direction > 0 else delay_fall)
        if edges and moment <= edges[-1][0]:
            edges.pop()
        else:
            edges.append((moment, direction))
    return edges


def logic_wave(time, edges, supply):
    """DOUT in volts on the time grid, from its edges."""
    level = np.zeros(len(time))
    for moment, direction in edges:
        level[np.asarray(time) >= moment] = 1 if direction > 0 else 0
    return level * supply


# WHOLE RECEIVER

class Receiver:
    """The receiver's model at one corner."""

    def __init__(self, parameters):
        self.p = check_parameters(dict(parameters))

    def detector(self, envelope, step_s):
        static = detector_law(envelope, self.p["det_slope_v_per_v2"], self.p["temp_c"])
        return detector_response(static, self.p["det_pole_hz"], self.p["det_slow_pole_hz"], self.p["det_slow_share"], step_s)

    def amplifier(self, detected, step_s, noise=None):
        bb = lowpass(highpass(detected, self.p["highpass_hz"], step_s), self.p["lowpass_hz"], step_s)
        bb = self.p["gain_v_per_v"] * bb
        if noise is not None:
            bb = bb + noise
        return np.clip(bb, self.p.get("bb_low_v", -math.inf), self.p.get("bb_high_v", math.inf))

    def comparator(self, time, bb, supply):
        state = hysteresis(bb, self.p["rise_trip_v"], self.p["fall_trip_v"])
        return logic_wave(time, delayed(time, state, self.p["delay_rise_s"], self.p["delay_fall_s"]), supply)

    def run(self, time, envelope, supply, seed=None):
        """{name: array} of detector output, bb and DOUT about their baselines for an envelope (V peak).

        The time grid must be uniform. With a seed, the noise record is added at bb, before the
        comparator and the output range, stationary from the first sample.
        """
        time = np.asarray(time, float)
        step = np.diff(time)
        if len(time) < 2 or not np.allclose(step, step[0], rtol=1e-6):
            raise MeasurementError("the model runs on a uniform time grid")
        detected = self.detector(envelope, step[0])
        noise = None if seed is None else baseband_noise(len(time), step[0], self.p, seed)
        bb = self.amplifier(detected, step[0], noise)
        return {"vdet": detected, "bb": bb, "dout": self.comparator(time, bb, supply)}


def pattern_envelope(time, bits, start, bit_time, amplitude, edge=1e-6):
    """Envelope of an OOK pattern, each run of marks with linear edges of `edge`, as the benches' PWL makes it."""
    points, index = [(0.0, 0.0)], 0
    while index < len(bits):
        if not bits[index]:
            index += 1
            continue
        first = index
        while index < len(bits) and bits[index]:
            index += 1
        begin, end = start + first * bit_time, start + index * bit_time
        points += [(begin, 0.0), (begin + edge, 1.0), (end, 1.0), (end + edge, 0.0)]
    moments, levels = zip(*points)
    return amplitude * np.interp(np.asarray(time, float), moments, levels)
