import numpy as np
import pytest

from plesiowake import model, model_bench
from plesiowake.waves import MeasurementError

SUPPLY = 1.8


def write_columns(path, x, *columns):
    rows = []
    for index, value in enumerate(x):
        fields = []
        for column in columns:
            fields += [f"{value:.9e}", f"{column[index]:.9e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


# COMPARATOR

def comparator_record(folder, rise=12e-3, fall=9e-3, delay_rise=1e-6, delay_fall=2e-6):
    """A ramp 0 to 30 mV and down, then a 45 mV step, with DOUT following the trips after the delays."""
    time = np.arange(0, 1720e-6, 0.05e-6)
    level = np.interp(time, [0, 20e-6, 620e-6, 1320e-6, 1400e-6, 1420e-6, 1421e-6, 1570e-6, 1571e-6, 1720e-6],
                      [0, 0, 30e-3, -5e-3, 0, 0, 45e-3, 45e-3, 0, 0])
    state = model.hysteresis(level, rise, fall)
    edges = model.delayed(time, state, delay_rise, delay_fall)
    dout = model.logic_wave(time, edges, SUPPLY)
    vbase = np.full(len(time), 0.45)
    write_columns(folder / "comparator.dat", time, dout, vbase + level, vbase)
    (folder / "comparator_op.txt").write_text("ramp_end = 1.400000e-03\n")


def test_comparator_trips_and_delays(tmp_path):
    comparator_record(tmp_path)
    rise, fall, delay_rise, delay_fall = model_bench.comparator_figures(tmp_path, SUPPLY)
    assert rise == pytest.approx(12e-3 + 50e-6, abs=60e-6)     # ramp of 50 uV/us during the 1 us delay
    assert fall == pytest.approx(9e-3 - 50e-6, abs=60e-6)
    assert delay_rise == pytest.approx(1e-6, abs=0.1e-6)
    assert delay_fall == pytest.approx(2e-6, abs=0.1e-6)


def test_comparator_delays_in_the_other_order(tmp_path):
    comparator_record(tmp_path, delay_rise=2e-6, delay_fall=0.5e-6)
    _, _, delay_rise, delay_fall = model_bench.comparator_figures(tmp_path, SUPPLY)
    assert delay_rise == pytest.approx(2e-6, abs=0.1e-6)
    assert delay_fall == pytest.approx(0.5e-6, abs=0.1e-6)


def test_comparator_record_missing_or_without_a_step_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.comparator_figures(tmp_path, SUPPLY)
    comparator_record(tmp_path)
    (tmp_path / "comparator_op.txt").unlink()
    with pytest.raises(MeasurementError):
        model_bench.comparator_figures(tmp_path, SUPPLY)
    (tmp_path / "comparator_op.txt").write_text("ramp_end = 0.5e-03\n")
    with pytest.raises(MeasurementError):
        model_bench.comparator_figures(tmp_path, SUPPLY)
    comparator_record(tmp_path, rise=50e-3, fall=40e-3)
    with pytest.raises(MeasurementError):
        model_bench.comparator_figures(tmp_path, SUPPLY)


# DETECTOR

def write_detector(folder, slope, temp_c, rest=-1e-6, pole=150e3, step_poles=(150e3, 20e3, 0.1)):
    values = {"rest": rest}
    for name, amplitude in model_bench.AMPLITUDES.items():
        values[name] = rest + float(model.detector_law(amplitude, slope, temp_c))
    (folder / "detector.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))
    frequency = np.geomspace(1e3, 100e6, 121)
    response = 0.9 / (1 + 1j * frequency / pole)
    write_columns(folder / "detector_ac.dat", frequency, response.real, response.imag)
    time = np.arange(0, 74e-6, 7e-9)
    amplitude = np.interp(time, [0, 3e-6, 4e-6, 34e-6, 35e-6, 54e-6, 55e-6, 74e-6], [0, 0, 10e-3, 10e-3, 20e-3, 20e-3, 30e-3, 30e-3])
    rise = rest + model.detector_response(model.detector_law(amplitude, slope, temp_c), *step_poles, 7e-9)
    write_columns(folder / "detector_step.dat", time, rise, amplitude)


def write_bias(folder):
    from tests.test_post import write_bias as bias
    bias(folder)


def test_detector_slope_and_pole(tmp_path):
    write_bias(tmp_path)
    write_detector(tmp_path, 3.3, 27)
    slope, poles, small_signal, fit_pct = model_bench.detector_figures(tmp_path, 27)
    assert slope == pytest.approx(3.3, rel=1e-3)
    assert poles == pytest.approx((150e3, 20e3, 0.1), rel=0.05)
    assert small_signal == pytest.approx(150e3, rel=0.01)
    assert fit_pct < 0.1
    write_detector(tmp_path, 3.3, 27, pole=300e3, step_poles=(300e3, 40e3, 0.25))
    slope, poles, small_signal, _ = model_bench.detector_figures(tmp_path, 27)
    assert poles == pytest.approx((300e3, 40e3, 0.25), rel=0.05)
    assert small_signal == pytest.approx(300e3, rel=0.01)


def test_detector_that_falls_with_the_carrier_fails(tmp_path):
    write_bias(tmp_path)
    write_detector(tmp_path, 3.3, 27)
    text = (tmp_path / "detector.txt").read_text().splitlines()
    flipped = [text[0]] + [f"{line.split(' = ')[0]} = {-2e-6 - float(line.split(' = ')[1]):.9e}" for line in text[1:]]
    (tmp_path / "detector.txt").write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasurementError):
        model_bench.detector_figures(tmp_path, 27)


def test_detector_file_garbled_fails(tmp_path):
    write_bias(tmp_path)
    write_detector(tmp_path, 3.3, 27)
    (tmp_path / "detector.txt").write_text("rest = 0\nrise10 = oops\n")
    with pytest.raises(MeasurementError):
        model_bench.detector_figures(tmp_path, 27)


# AMPLIFIER

def write_amplifier(folder, gain=32.5, high=1.2, low=40e3, comparator=80e3, noise_frequency=None):
    frequency = np.geomspace(0.01, 10e6, 181)
    response = gain * (1j * frequency / high) / (1 + 1j * frequency / high) / (1 + 1j * frequency / low)
    write_columns(folder / "amplifier_ac.dat", frequency, response.real, response.imag)
    band = np.geomspace(1, 1e6, 121) if noise_frequency is None else noise_frequency
    to_bb = 4e5 * gain * (1j * band / high) / (1 + 1j * band / high) / (1 + 1j * band / low)
    to_decision = 2 * to_bb / (1 + 1j * band / comparator)
    write_columns(folder / "transfer.dat", band, to_bb.real, to_bb.imag, to_decision.real, to_decision.imag)
    write_columns(folder / "noise.dat", band, 1e-7 * np.abs(to_bb))
    write_columns(folder / "decision_noise.dat", np.geomspace(1, 1e6, 121), 3e-7 * np.abs(to_decision))


def test_amplifier_gain_corners_and_noise(tmp_path):
    write_amplifier(tmp_path)
    figures = model_bench.amplifier_figures(tmp_path)
    assert figures["gain"] == pytest.approx(32.5, rel=0.01)
    assert figures["highpass"] == pytest.approx(1.2, rel=0.02)
    assert figures["lowpass"] == pytest.approx(40e3, rel=0.03)
    assert figures["comparator"] == pytest.approx(80e3, rel=0.01)
    assert np.allclose(figures["bb"], 1e-7) and np.allclose(figures["decision"], 3e-7)


def test_amplifier_sweeps_that_disagree_fail(tmp_path):
    write_amplifier(tmp_path, noise_frequency=np.geomspace(1, 2e6, 121))
    with pytest.raises(MeasurementError):
        model_bench.amplifier_figures(tmp_path)


# DECKS

def test_compose_sets_a_parameter_and_refuses_an_unknown_one(tmp_path):
    deck = model_bench.compose("comparator", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", {"th_code": 5})
    text = deck.read_text()
    assert ".param th_code=5" in text and ".param th_code=1" not in text
    assert text.splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    with pytest.raises(MeasurementError):
        model_bench.compose("comparator", tmp_path, tmp_path / "h", tmp_path / "c", {"gain_code": 1})


def test_window_mean_needs_samples(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    assert model_bench.window_mean(time, time * 2, (3.5e-6, 6.5e-6)) == pytest.approx(10e-6)
    with pytest.raises(MeasurementError):
        model_bench.window_mean(time, time, (20e-6, 30e-6))
