import math

import numpy as np
import pytest

from plesiowake import chain, records
from plesiowake.model import delayed, hysteresis
from plesiowake.waves import MeasurementError


# FALSE WAKES

def test_count_rises_sees_each_sine_period_once_through_hysteresis():
    time = np.linspace(0, 10, 10001)
    values = np.sin(2 * math.pi * time) + 0.05 * np.sin(2 * math.pi * 37 * time)
    assert records.count_rises(values, 0.5, 0.2) == 10
    assert records.count_rises(values, 0.5, -1.2) == 1
    assert records.count_rises(-values, 1.5, 0.2) == 0


def test_count_rises_rejects_swapped_trips_and_a_garbled_record():
    values = np.sin(np.linspace(0, 20, 1000))
    with pytest.raises(MeasurementError):
        records.count_rises(values, 0.2, 0.5)
    with pytest.raises(MeasurementError):
        records.count_rises(np.array([0.0, np.nan, 1.0]), 0.5, 0.2)
    with pytest.raises(MeasurementError):
        records.count_rises([], 0.5, 0.2)


def test_rate_per_hour():
    assert records.rate_per_hour(50, 1800) == pytest.approx(100)
    assert records.rate_per_hour(0, 60) == 0
    with pytest.raises(MeasurementError):
        records.rate_per_hour(3, 0)
    with pytest.raises(MeasurementError):
        records.rate_per_hour(-1, 60)


# BIT ERROR RATIO

def test_bit_error_ratio_caps_each_run_at_its_bits():
    assert records.bit_error_ratio([0, 4, 0, 0], 16) == pytest.approx(4 / 64)
    assert records.bit_error_ratio([20, 0], 16) == pytest.approx(0.5)
    assert records.bit_error_ratio([0, 0, 0], 16) == 0


def test_bit_error_ratio_rejects_no_runs_and_bad_counts():
    for errors in ([], [1, -1], [0.5], [np.nan]):
        with pytest.raises(MeasurementError):
            records.bit_error_ratio(errors, 16)


# LEAST DECODED AMPLITUDE

def test_least_decoded_takes_the_clean_run_up_to_the_top():
    amplitudes = [5, 7.5, 10, 12.5, 15]
    errors = [[8, 8], [0, 0], [0, 1], [0, 0], [0, 0]]
    assert records.least_decoded(amplitudes, errors) == 12.5
    assert records.least_decoded(amplitudes, [[0, 0]] * 5) == 5
    assert records.least_decoded(amplitudes, [[0, 0]] * 4 + [[0, 2]]) is None


def test_worst_least_picks_the_highest_in_either_order():
    assert records.worst_least([10.0, 12.5]) == 12.5
    assert records.worst_least([12.5, 10.0]) == 12.5
    assert records.worst_least([None, 10.0]) is None
    assert records.worst_least([10.0, None]) is None
    with pytest.raises(MeasurementError):
        records.worst_least([])


def test_least_decoded_rejects_garbled_tables():
    with pytest.raises(MeasurementError):
        records.least_decoded([5, 10], [[0, 0]])
    with pytest.raises(MeasurementError):
        records.least_decoded([10, 5], [[0], [0]])
    with pytest.raises(MeasurementError):
        records.least_decoded([5, 10], [[0], [-1]])
    with pytest.raises(MeasurementError):
        records.least_decoded([], [])


# RECOVERY

def test_recovery_of_an_exponential_from_below():
    time = np.linspace(0, 10e-3, 100001)
    start = 1e-3
    value = np.where(time < start, 0.0, -0.2 * np.exp(-(time - start) / 1e-3))
    seconds, recovered = records.recovery(time, value, 0.0, 2e-3, start)
    assert recovered
    assert seconds == pytest.approx(1e-3 * math.log(100), rel=1e-3)
    seconds, _ = records.recovery(time, -value, 0.0, 2e-3, start)
    assert seconds == pytest.approx(1e-3 * math.log(100), rel=1e-3)


def test_recovery_about_a_reference_and_as_a_lower_bound():
    time = np.linspace(0, 10e-3, 10001)
    value = 0.5 + np.where(time < 2e-3, -0.1, 0.0)
    assert records.recovery(time, value, 0.5, 2e-3, 1e-3)[0] == pytest.approx(1e-3, abs=2e-6)
    assert records.recovery(time, value, 0.5, 2e-3, 1e-3, stop=1.5e-3) == (pytest.approx(0.5e-3), False)


def test_recovery_rejects_garbled_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        records.recovery(time, np.ones(10), 0, 1e-3, 0.1)
    with pytest.raises(MeasurementError):
        records.recovery(time, np.ones(11), 0, 0, 0.1)
    with pytest.raises(MeasurementError):
        records.recovery(time, np.ones(11), 0, 1e-3, 2.0)
    with pytest.raises(MeasurementError):
        records.recovery(time, np.full(11, np.nan), 0, 1e-3, 0.1)


# SETTLED SHIFT

def test_period_levels_and_settled_shift_of_a_settling_square_wave():
    step, period = 1e-6, 800e-6
    time = np.arange(0, 40 * period, step)
    phase = time % period
    baseline = -0.02 * (1 - np.exp(-time / (8 * period)))
    value = baseline + np.where(phase < 400e-6, 0.05, 0.0)
    levels = records.period_levels(time, value, 0, period, (700e-6, 750e-6))
    assert len(levels) == 39
    assert levels[0] == pytest.approx(-0.02 * (1 - math.exp(-725 / 6400)), rel=0.01)
    assert records.settled_shift(levels) == pytest.approx(0.02 * (1 - math.exp(-34.5 / 8)), rel=0.02)
    assert records.settled_shift(-levels) < 0


def test_settled_shift_rejects_short_or_garbled_levels():
    with pytest.raises(MeasurementError):
        records.settled_shift([0.01] * 5)
    with pytest.raises(MeasurementError):
        records.settled_shift([0.01] * 9 + [np.nan])
    with pytest.raises(MeasurementError):
        records.period_levels([0, 1e-6], [0, 0], 0, 800e-6, (700e-6, 750e-6))


def test_decision_shift_of_a_square_run_is_half_its_plateau():
    time = np.arange(0, 500e-6, 0.1e-6)
    start = 100e-6
    bb = np.where((time >= start) & (time < start + 100e-6), 0.04, 0.0)
    assert records.decision_shift(time, bb, start) == pytest.approx(0.02, rel=0.01)
    assert records.decision_shift(time, -bb, start) == pytest.approx(-0.02, rel=0.01)
    with pytest.raises(MeasurementError):
        records.decision_shift(time[time < 250e-6], bb[time < 250e-6], start)


# DECODING A LONG RECORD

def test_repeated_errors_reads_back_to_back_patterns():
    bits = chain.pattern_bits()
    repeats, step = 3, 0.5e-6
    time = np.arange(0, chain.PATTERN_START + (repeats * 16 + 2) * chain.BIT_TIME, step)
    stream = np.array(bits * repeats)
    index = np.floor((time - chain.PATTERN_START) / chain.BIT_TIME).astype(int)
    inside = (index >= 0) & (index < len(stream))
    level = np.where(inside, stream[np.clip(index, 0, len(stream) - 1)], 0).astype(float)
    edges = delayed(time, hysteresis(level, 0.5, 0.3), 2e-6, 4e-6)
    wrong, extra = records.repeated_errors(edges, bits, repeats)
    assert list(wrong) == [0, 0, 0] and extra == 0
    late = delayed(time, hysteresis(level, 0.5, 0.3), 2e-6, 40e-6)
    wrong, _ = records.repeated_errors(late, bits, repeats)
    assert list(wrong) == [4, 4, 4]
    glitch = sorted(edges + [(1.2e-3, 1), (1.201e-3, -1)])
    assert records.repeated_errors(glitch, bits, repeats)[1] == 2


def test_levels_at_rejects_edges_that_do_not_alternate():
    with pytest.raises(MeasurementError):
        records.levels_at([(1e-6, 1), (2e-6, 1)], np.array([3e-6]))
    with pytest.raises(MeasurementError):
        records.repeated_errors([], [], 1)


# DETECTOR TRANSFER

def test_square_law_limit_finds_the_first_point_off_the_law():
    amplitudes = np.array([1e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3])
    rises = 3.0 * amplitudes ** 2
    rises[4:] *= [0.85, 0.5]
    assert records.square_law_limit(amplitudes, rises, 3.0) == pytest.approx(100e-3)
    assert records.square_law_limit(amplitudes, 3.0 * amplitudes ** 2, 3.0) is None
    assert records.square_law_limit(amplitudes, rises, 1.5) == pytest.approx(10e-3)


def test_square_law_limit_rejects_garbled_points():
    with pytest.raises(MeasurementError):
        records.square_law_limit([1e-3, 2e-3], [1e-6], 3.0)
    with pytest.raises(MeasurementError):
        records.square_law_limit([2e-3, 1e-3], [1e-6, 2e-6], 3.0)
    with pytest.raises(MeasurementError):
        records.square_law_limit([1e-3, 2e-3], [1e-6, 2e-6], -3.0)
