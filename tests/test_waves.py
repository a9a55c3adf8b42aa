import numpy as np
import pytest

from plesiowake.waves import MeasurementError, crossings, level_at, logic_edges, read_wrdata, settling_time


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
