import numpy as np
import pytest

from plesiowake.waves import (MeasurementError, crossings, level_at, logic_edges, read_wrdata, recovery_time,
                              settling_time)


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "a.dat", [(0, 1, 0, 10), (1e-6, 2, 1e-6, 20)])
    data = read_wrdata(path, ["a", "b"])
    assert list(data["a"]) == [1, 2] and list(data["b"]) == [10, 20]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n", "0 1 5 2\n1 1 6 2\n", "0 nan 0 1\n",
                                  "0 1 0 1\n2 1 2 1\n1 1 1 1\n"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_wrdata_falling_sweep(tmp_path):
    path = write(tmp_path / "down.dat", [(1.8, 1, 1.8, 2), (1.7, 3, 1.7, 4)])
    assert list(read_wrdata(path, ["a", "b"])["x"]) == [1.8, 1.7]


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat", ["a"])


def test_crossings_direction():
    time = np.array([0, 1, 2, 3.0])
    found = crossings(time, [0, 2, 0, 2], 1)
    assert [direction for _, direction in found] == [1, -1, 1]
    assert found[0][0] == pytest.approx(0.5) and found[1][0] == pytest.approx(1.5)


def test_logic_edges_ignore_ringing():
    time = np.linspace(0, 10, 11)
    value = [0, 0, 1.8, 1.8, 0.8, 1.8, 1.8, 0, 0, 0.7, 0]
    edges = logic_edges(time, value, 1.8)
    assert [direction for _, direction in edges] == [1, -1]


def test_level_at_between_thresholds_is_none():
    assert level_at([0, 1], [0.9, 0.9], 0.5, 1.8) is None
    assert level_at([0, 1], [0, 1.8], 0.9, 1.8) == 1
    with pytest.raises(MeasurementError):
        level_at([0, 1], [0, 0], 2, 1.8)


def test_settling_time_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 - np.exp(-time / 10e-6)
    assert settling_time(time, value, 1.0, 0.02) == pytest.approx(10e-6 * np.log(50), rel=1e-3)


def test_settling_time_overshoot_from_above():
    time = np.linspace(0, 100e-6, 10001)
    value = 1 + 0.5 * np.exp(-time / 5e-6)
    assert settling_time(time, value, 1.0, 0.02) == pytest.approx(5e-6 * np.log(25), rel=1e-3)


def test_settling_never():
    with pytest.raises(MeasurementError):
        settling_time([0, 1], [0, 0.5], 1.0, 0.02)


# RECOVERY AFTER AN EDGE

def kick(time, start, height, tau):
    return np.where(time >= start, height * np.exp(-(time - start) / tau), 0.0)


@pytest.mark.parametrize("height", [10e-3, -10e-3])
def test_recovery_time_either_sign(height):
    time = np.linspace(0, 100e-6, 20001)
    value = 0.47 + kick(time, 20e-6, height, 5e-6)
    assert recovery_time(time, value, 0.47, 1e-3, 20e-6) == pytest.approx(5e-6 * np.log(10), rel=1e-3)


def test_recovery_time_ignores_what_lies_outside_the_window():
    time = np.linspace(0, 100e-6, 20001)
    value = kick(time, 5e-6, 1.0, 1e-6) + kick(time, 20e-6, 4e-3, 2e-6) + kick(time, 60e-6, 1.0, 1e-6)
    found = recovery_time(time, value, 0.0, 1e-3, 20e-6, 60e-6 - 1e-9)
    assert found == pytest.approx(2e-6 * np.log(4), rel=1e-3)


def test_recovery_time_inside_band_is_zero():
    time = np.linspace(0, 10e-6, 101)
    assert recovery_time(time, np.full_like(time, 0.5e-3), 0.0, 1e-3, 1e-6) == 0.0


def test_recovery_time_outside_at_stop_fails():
    time = np.linspace(0, 100e-6, 1001)
    value = kick(time, 20e-6, 10e-3, 50e-6)
    with pytest.raises(MeasurementError):
        recovery_time(time, value, 0.0, 1e-3, 20e-6, 40e-6)
    with pytest.raises(MeasurementError):
        recovery_time(time, value, 0.0, 1e-3, 20e-6)


@pytest.mark.parametrize("band, start, stop", [(0.0, 1e-6, None), (1e-3, -1e-6, None), (1e-3, 5e-6, 2e-5),
                                              (1e-3, 8e-6, 4e-6)])
def test_recovery_time_bad_window_fails(band, start, stop):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        recovery_time(time, np.zeros_like(time), 0.0, band, start, stop)


def test_recovery_time_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        recovery_time([0, 1e-6, 2e-6], [0, 0], 0.0, 1e-3, 0.0)
