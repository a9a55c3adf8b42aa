"""Figures of the whole-receiver transient: decoding, idle toggles and supply current."""

import numpy as np

from .waves import MeasurementError, level_at, logic_edges

PATTERN = 0xCA71
PATTERN_BITS = 16
BIT_TIME = 50e-6          # 20 kb/s
PATTERN_START = 200e-6    # after 200 us with no carrier
SAMPLE_DELAY = 37.5e-6    # DOUT is read this long after each bit starts
IDD_WINDOW = (50e-6, 200e-6)
EYE_STEP = 0.1e-6         # resolution of the sampling offset


def pattern_bits(pattern=PATTERN, count=PATTERN_BITS):
    """The pattern's bits, most significant first."""
    if not 0 <= pattern < 1 << count:
        raise MeasurementError(f"pattern {pattern:#x} does not fit in {count} bits")
    return [(pattern >> (count - 1 - index)) & 1 for index in range(count)]


def own_edges(bits):
    """DOUT edges that the pattern itself makes, from idle low back to idle low."""
    levels = [0, *bits, 0]
    return sum(1 for before, after in zip(levels, levels[1:]) if before != after)


def bit_errors(time, dout, supply, bits=None, start=PATTERN_START, bit_time=BIT_TIME, delay=SAMPLE_DELAY):
    """Bits whose DOUT level at the sampling instant is wrong or undefined, plus DOUT edges beyond the pattern's own.

    Edges are counted from the pattern's start to the end of the record, which must reach past the last bit
    by at least one bit time, so that DOUT's return to idle is inside it.
    """
    bits = pattern_bits() if bits is None else list(bits)
    time = np.asarray(time, float)
    end = start + len(bits) * bit_time
    if time[-1] < end + bit_time:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.1f} us, before {(end + bit_time) * 1e6:.1f} us")
    wrong = sum(level_at(time, dout, start + index * bit_time + delay, supply) != bit for index, bit in enumerate(bits))
    window = time >= start
    edges = logic_edges(time[window], np.asarray(dout, float)[window], supply)
    return wrong + max(0, len(edges) - own_edges(bits))


def eye(time, dout, supply, bits=None, start=PATTERN_START, bit_time=BIT_TIME, step=EYE_STEP):
    """The widest window of sampling offsets, within a bit, at which every bit reads right.

    Returns (opening, closing) as offsets from the bit's start in seconds, or None when no offset reads
    every bit. A level between the logic thresholds reads wrong.
    """
    bits = np.array(pattern_bits() if bits is None else list(bits))
    time, dout = np.asarray(time, float), np.asarray(dout, float)
    if time[-1] < start + len(bits) * bit_time:
        raise MeasurementError("the record ends before the last bit does")
    offsets = np.arange(int(round(bit_time / step))) * step
    instants = start + np.arange(len(bits))[:, None] * bit_time + offsets[None, :]
    levels = np.interp(instants, time, dout)
    right = np.where(bits[:, None] == 1, levels >= 0.7 * supply, levels <= 0.3 * supply).all(axis=0)
    best, run_start = None, None
    for index, good in enumerate([*right, False]):
        if good and run_start is None:
            run_start = index
        elif not good and run_start is not None:
            if best is None or index - run_start > best[1] - best[0]:
                best = (run_start, index)
            run_start = None
    if best is None:
        return None
    return float(offsets[best[0]]), float(offsets[best[1] - 1] + step)


def eye_margin(window, instant=SAMPLE_DELAY):
    """Distance from the sampling instant to the nearer edge of the window, negative outside it."""
    opening, closing = window
    return min(instant - opening, closing - instant)


def idle_toggles(time, dout, supply, end=PATTERN_START):
    """DOUT edges before the pattern starts, with no carrier."""
    time = np.asarray(time, float)
    if time[-1] < end:
        raise MeasurementError("the record is shorter than the idle interval")
    window = time <= end
    edges = logic_edges(time[window], np.asarray(dout, float)[window], supply)
    first = level_at(time, dout, time[0], supply)
    return len(edges) + (1 if first != 0 else 0)


def mean_current(time, current, window=IDD_WINDOW):
    """Time-averaged current over the window, by the trapezoid rule on the simulator's own points."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    low, high = window
    if time[0] > low or time[-1] < high:
        raise MeasurementError("the record does not cover the averaging window")
    grid = np.union1d(time[(time > low) & (time < high)], [low, high])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (high - low))
