import json
import math

import numpy as np
import pytest

from plesiowake import chain, model
from plesiowake.waves import MeasurementError


def parameters(**changes):
    values = {"temp_c": 27.0, "det_slope_v_per_v2": 3.5, "det_pole_hz": 150e3, "det_slow_pole_hz": 25e3,
              "det_slow_share": 0.1, "gain_v_per_v": 32.5,
              "highpass_hz": 1.2, "lowpass_hz": 40e3, "rise_trip_v": 12e-3, "fall_trip_v": 9e-3,
              "delay_rise_s": 1e-6, "delay_fall_s": 2e-6,
              "noise_hz": [1.0, 1e3, 1e6], "noise_v_per_rthz": [1e-6, 2e-7, 2e-7]}
    values.update(changes)
    return values


# DETECTOR

def test_square_law_four_times_at_twice_the_amplitude():
    small, double = model.detector_law([1e-3, 2e-3], 3.5, 27)
    assert double / small == pytest.approx(4, rel=1e-3)
    assert small == pytest.approx(3.5 * 1e-6, rel=1e-3)


def test_detector_law_turns_linear_for_a_strong_carrier():
    one, two = model.detector_law([0.5, 1.0], 3.5, 27)
    assert 1.8 < two / one < 2.3


def test_fit_slope_recovers_the_law_and_rejects_a_falling_follower():
    amplitudes = np.array([5e-3, 10e-3, 20e-3, 30e-3])
    rises = model.detector_law(amplitudes, 2.8, 70)
    assert model.fit_slope(amplitudes, rises, 70) == pytest.approx(2.8, rel=1e-4)
    with pytest.raises(MeasurementError):
        model.fit_slope(amplitudes, -rises, 70)


def test_fit_poles_recover_both_poles_and_the_share():
    time = np.arange(0, 60e-6, 10e-9)
    envelope = np.interp(time, [0, 4e-6, 5e-6, 30e-6, 31e-6], [0, 0, 10e-3, 10e-3, 20e-3])
    for fast, slow, share in ((150e3, 20e3, 0.1), (300e3, 40e3, 0.3)):
        static = model.detector_law(envelope, 3.0, 27)
        rise = model.detector_response(static, fast, slow, share, 10e-9)
        found = model.fit_poles(time, envelope, rise, 3.0, 27)
        assert found == pytest.approx((fast, slow, share), rel=0.05)
    single = model.lowpass(model.detector_law(envelope, 3.0, 27), 80e3, 10e-9)
    fast, _, share = model.fit_poles(time, envelope, single, 3.0, 27)
    assert share < 0.02 or fast == pytest.approx(80e3, rel=0.05)
    with pytest.raises(MeasurementError):
        model.fit_poles(time[:5], envelope[:5], envelope[:5], 3.0, 27)


def test_slow_share_out_of_range_fails():
    for share in (-0.1, 1.0):
        with pytest.raises(MeasurementError):
            model.check_parameters(parameters(det_slow_share=share))


# FILTERS

def test_lowpass_step_reaches_63_percent_at_one_time_constant():
    step = 1e-8
    time = np.arange(0, 20e-6, step)
    out = model.lowpass(np.where(time > 0, 1.0, 0.0), 100e3, step)
    tau = 1 / (2 * math.pi * 100e3)
    assert np.interp(tau, time, out) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(tau / 2, time, out) < 0.45


def test_highpass_passes_above_and_blocks_below_its_corner():
    step = 1e-6
    time = np.arange(0, 0.2, step)
    fast = model.highpass(np.sin(2 * math.pi * 1e3 * time), 10, step)
    slow = model.highpass(np.sin(2 * math.pi * 1 * time), 10, step)
    assert np.max(np.abs(fast[len(time) // 2:])) == pytest.approx(1, abs=0.01)
    assert np.max(np.abs(slow)) < 0.15


def test_amplifier_response_at_its_corners():
    p = parameters()
    gain = p["gain_v_per_v"]
    assert abs(model.amplifier_response(5e3, p)) == pytest.approx(gain, rel=0.02)
    assert abs(model.amplifier_response(p["lowpass_hz"], p)) == pytest.approx(gain / math.sqrt(2), rel=0.01)
    assert abs(model.amplifier_response(p["highpass_hz"], p)) == pytest.approx(gain / math.sqrt(2), rel=0.01)


# COMPARATOR

def test_comparator_trips_at_its_threshold_and_not_before():
    values = np.array([0, 5, 11.9, 12.1, 13]) * 1e-3
    assert list(model.hysteresis(values, 12e-3, 9e-3)) == [0, 0, 0, 1, 1]


def test_hysteresis_holds_between_the_trips():
    values = np.array([0, 13, 10, 9.5, 8.9, 10, 11.9, 12.5]) * 1e-3
    assert list(model.hysteresis(values, 12e-3, 9e-3)) == [0, 1, 1, 1, 0, 0, 0, 1]


def test_delays_move_each_edge_by_its_own_amount():
    time = np.arange(10) * 1e-6
    state = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0])
    edges = model.delayed(time, state, 0.5e-6, 1.5e-6)
    assert edges == [(pytest.approx(2.5e-6), 1), (pytest.approx(7.5e-6), -1)]
    swapped = model.delayed(time, state, 1.5e-6, 0.5e-6)
    assert swapped == [(pytest.approx(3.5e-6), 1), (pytest.approx(6.5e-6), -1)]


def test_pulse_shorter_than_the_delay_difference_vanishes():
    time = np.arange(6) * 1e-6
    state = np.array([0, 1, 0, 0, 0, 0])
    assert model.delayed(time, state, 3e-6, 0.5e-6) == []


# NOISE

def test_shaped_noise_has_the_rms_of_its_density():
    step = 1e-6
    record = model.shaped_noise(2 ** 18, step, lambda f: np.full(len(f), 1e-6), seed=3)
    expected = 1e-6 * math.sqrt(1 / (2 * step))
    assert np.std(record) == pytest.approx(expected, rel=0.02)
    again = model.shaped_noise(2 ** 18, step, lambda f: np.full(len(f), 1e-6), seed=3)
    assert np.array_equal(record, again)


def test_rice_rate_falls_with_the_trip():
    p = parameters()
    sigma, rms_frequency = model.baseband_moments(p)
    assert model.rice_rate_per_hour(0.0, p) == pytest.approx(3600 * rms_frequency)
    assert model.rice_rate_per_hour(2 * sigma, p) == pytest.approx(3600 * rms_frequency * math.exp(-2))
    assert model.rice_rate_per_hour(4 * sigma, p) < model.rice_rate_per_hour(2 * sigma, p)


# PARAMETERS

def test_swapped_signs_and_orders_fail():
    for changes in ({"gain_v_per_v": -32.5}, {"det_slope_v_per_v2": -3.5}, {"rise_trip_v": 9e-3, "fall_trip_v": 12e-3},
                    {"highpass_hz": 40e3, "lowpass_hz": 1.2}, {"delay_fall_s": -1e-6}):
        with pytest.raises(MeasurementError):
            model.check_parameters(parameters(**changes))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    path.write_text("{ not json")
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    values = parameters()
    del values["gain_v_per_v"]
    path.write_text(json.dumps(values))
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    path.write_text(json.dumps(parameters(gain_v_per_v="32")))
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    model.save_parameters(parameters(), path)
    assert model.load_parameters(path)["gain_v_per_v"] == 32.5


# WHOLE MODEL

def test_pattern_decodes_and_a_weak_carrier_does_not():
    receiver = model.Receiver(parameters())
    time = np.arange(0, 1.1e-3, 1e-7)
    bits = chain.pattern_bits()
    strong = receiver.run(time, model.pattern_envelope(time, bits, chain.PATTERN_START, chain.BIT_TIME, 20e-3), 1.8)
    assert chain.bit_errors(time, strong["dout"], 1.8) == 0
    weak = receiver.run(time, model.pattern_envelope(time, bits, chain.PATTERN_START, chain.BIT_TIME, 5e-3), 1.8)
    assert chain.bit_errors(time, weak["dout"], 1.8) == 8


def test_plateau_is_gain_times_detector_rise():
    p = parameters()
    receiver = model.Receiver(p)
    time = np.arange(0, 200e-6, 5e-8)
    bb = receiver.run(time, np.where(time > 5e-6, 20e-3, 0.0), 1.8)["bb"]
    expected = p["gain_v_per_v"] * model.detector_law(20e-3, p["det_slope_v_per_v2"], p["temp_c"])
    assert bb[-1] == pytest.approx(expected, rel=0.01)
    assert np.all(bb[time < 5e-6] == 0)


def test_pattern_envelope_follows_the_bench_pwl():
    time = np.array([199e-6, 200.5e-6, 250e-6, 300.5e-6, 302e-6])
    envelope = model.pattern_envelope(time, [1, 1, 0], 200e-6, 50e-6, 1.0)
    assert list(envelope) == pytest.approx([0, 0.5, 1, 0.5, 0])


def test_comparator_pole_narrows_the_noise():
    wide = model.baseband_moments(parameters())
    narrow = model.baseband_moments(parameters(comp_pole_hz=5e3))
    assert narrow[0] < 0.8 * wide[0] and narrow[1] < wide[1]
    assert abs(model.comparator_response(5e3, parameters(comp_pole_hz=5e3))) == pytest.approx(1 / math.sqrt(2))
    for pole in (-5e3, 0.0, "5e3"):
        with pytest.raises(MeasurementError):
            model.check_parameters(parameters(comp_pole_hz=pole))
