"""Reading ngspice output and finding events in sampled waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file as {name: array}, with the first column as "x".

    wrdata writes an x column before every vector; every x column must agree with the first, and x must
    run one way (a sweep may run down).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path} should have {width} columns for {', '.join(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    x = table[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], x, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(x))):
            raise MeasurementError(f"{path}: the x columns disagree")
    steps = np.diff(x)
    if len(x) > 1 and not (np.all(steps >= 0) or np.all(steps <= 0)):
        raise MeasurementError(f"{path}: x is not monotonic")
    data = {"x": x}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def crossings(time, value, level):
    """Times where value crosses level, by linear interpolation, with +1 for rising and -1 for falling."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError("a waveform needs at least two points and equal lengths")
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def logic_edges(time, value, supply, low=0.3, high=0.7):
    """Edges of a logic signal with thresholds at low and high fractions of the supply.

    A level counts once it passes the far threshold, so slow ringing near mid-supply is not counted twice.
    Returns (time of the mid-supply crossing, +1 or -1) for each edge.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if supply <= 0:
        raise MeasurementError("supply must be positive")
    state = None
    edges = []
    middle = crossings(time, value, 0.5 * supply)
    for sample_time, sample in zip(time, value):
        level = 1 if sample >= high * supply else 0 if sample <= low * supply else None
        if level is None or level == state:
            continue
        if state is not None:
            before = [t for t, direction in middle if t <= sample_time and direction == (1 if level else -1)]
            edges.append((before[-1] if before else sample_time, 1 if level else -1))
        state = level
    return edges


def level_at(time, value, instant, supply, low=0.3, high=0.7):
    """Logic level (0 or 1) at an instant; a value between the thresholds is an error."""
    time = np.asarray(time, float)
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"instant {instant:g} s lies outside the waveform")
    sample = float(np.interp(instant, time, value))
    if sample >= high * supply:
        return 1
    if sample <= low * supply:
        return 0
    return None


def settling_time(time, value, final, tolerance, start=0.0):
    """Time from start after which value stays within tolerance (a fraction) of final.

    Returns start when it is inside from the first sample, and raises when it never settles.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if final == 0:
        raise MeasurementError("a final value of zero has no relative band")
    outside = np.abs(value / final - 1) > tolerance
    if outside[-1]:
        raise MeasurementError("the waveform is still outside its band at the end")
    indices = np.nonzero(outside)[0]
    if len(indices) == 0:
        return 0.0
    last = indices[-1]
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = final * (1 + math.copysign(tolerance, v0 / final - 1))
    settled = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(settled - start, 0.0)



def recovery_time(time, value, reference, band, start, stop=None):
    """Time from start after which value stays within band (absolute) of reference, up to stop.

    stop defaults to the end of the waveform. Returns zero when value never leaves the band, and raises
    when it is still outside at stop.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    stop = time[-1] if stop is None else stop
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError("a waveform needs at least two points and equal lengths")
    if not band > 0:
        raise MeasurementError("the band must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")
    outside = np.abs(value[inside] - reference) > band
    if outside[-1]:
        raise MeasurementError(f"the waveform is still outside its band at {stop:g} s")
    if not outside.any():
        return 0.0
    last = inside[np.nonzero(outside)[0][-1]]
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = reference + math.copysign(band, v0 - reference)
    back = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(back - start, 0.0)
