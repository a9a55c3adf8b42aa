import numpy as np
import pytest

from plesiowake import spectra
from plesiowake.waves import MeasurementError


def test_white_noise_band():
    frequency = np.geomspace(100, 100e3, 200)
    density = np.full_like(frequency, 100e-9)
    assert spectra.band_rms(frequency, density, 1e3, 20e3) == pytest.approx(100e-9 * np.sqrt(19e3), rel=1e-3)


def test_flicker_band():
    frequency = np.geomspace(100, 100e3, 200)
    density = 1e-6 / np.sqrt(frequency)
    assert spectra.band_rms(frequency, density, 1e3, 20e3) == pytest.approx(1e-6 * np.sqrt(np.log(20)), rel=1e-3)


def test_band_outside_spectrum():
    with pytest.raises(MeasurementError):
        spectra.band_rms([2e3, 3e3], [1, 1], 1e3, 20e3)


def test_referred_divides():
    assert list(spectra.referred([2.0, 4.0], [2.0, -4.0j])) == [1.0, 1.0]
    with pytest.raises(MeasurementError):
        spectra.referred([1.0], [0.0])


def single_pole_loop(gain, pole, extra=None):
    frequency = np.geomspace(1, 1e8, 2000)
    s = 1j * frequency
    loop = gain / (1 + s / pole)
    if extra:
        loop = loop / (1 + s / extra)
    return frequency, loop


def test_phase_margin_single_pole():
    margin, unity = spectra.phase_margin(*single_pole_loop(1000, 1e3))
    assert margin == pytest.approx(90, abs=0.5)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles():
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = np.sqrt(low * high)
        magnitude = 1000 / np.sqrt((1 + (middle / 1e3) ** 2) * (1 + (middle / 1e6) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - np.degrees(np.arctan(low / 1e3) + np.arctan(low / 1e6))
    margin, unity = spectra.phase_margin(*single_pole_loop(1000, 1e3, extra=1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 53 and unity == pytest.approx(low, rel=0.01)


def test_phase_margin_sign_error():
    frequency, loop = single_pole_loop(1000, 1e3)
    with pytest.raises(MeasurementError):
        spectra.phase_margin(frequency, -loop)


def test_phase_margin_never_crosses():
    with pytest.raises(MeasurementError):
        spectra.phase_margin([1, 2, 3], [10, 10, 10])


def test_gain_error():
    time = np.linspace(0, 500e-6, 5001)
    source = 0.45 + 0.05 * np.sin(2 * np.pi * 10e3 * time)
    copy = 0.44 + 0.049 * np.sin(2 * np.pi * 10e3 * time - 0.1)
    assert spectra.gain_error_pct(time, source, copy, 10e3) == pytest.approx(2.0, rel=1e-3)
    assert spectra.gain_error_pct(time, copy, source, 10e3) == pytest.approx(100 * (1 - 0.05 / 0.049) * -1, rel=1e-3)


def test_phase_margin_worst_of_two_crossings():
    frequency = np.array([1, 10, 100, 1000, 10000.0])
    loop = np.array([10, 0.9 * np.exp(-1j * np.radians(60)), 1.5 * np.exp(-1j * np.radians(100)),
                     0.5 * np.exp(-1j * np.radians(150)), 0.1 * np.exp(-1j * np.radians(170))])
    margin, unity = spectra.phase_margin(frequency, loop)
    assert 30 < margin < 80 and 100 < unity < 1000
    first, _ = spectra.phase_margin(frequency[:2], loop[:2])
    assert first > margin


def test_highpass_corner():
    frequency = np.geomspace(0.01, 1e6, 400)
    gain = 31.6 * (1j * frequency / 20) / (1 + 1j * frequency / 20)
    assert spectra.corner_below(frequency, gain, 5e3) == pytest.approx(20, rel=0.01)
    with pytest.raises(MeasurementError):
        spectra.corner_below(frequency, np.full_like(frequency, 31.6), 5e3)


def test_corner_above_finds_a_low_pass_pole():
    frequency = np.geomspace(1, 10e6, 600)
    gain = 31.6 / (1 + 1j * frequency / 40e3)
    # 3 dB under the gain at 5 kHz, which is itself 0.07 dB under the pole's DC gain
    assert spectra.corner_above(frequency, gain, 5e3) == pytest.approx(40e3 * np.sqrt(1 + 2 * (5 / 40) ** 2), rel=0.002)
    assert spectra.corner_above(frequency, 31.6 / (1 + 1j * frequency / 80e3), 5e3) == pytest.approx(80e3, rel=0.01)
    with pytest.raises(MeasurementError):
        spectra.corner_above(frequency, np.full_like(frequency, 31.6), 5e3)
    with pytest.raises(MeasurementError):
        spectra.corner_above(frequency, gain, 20e6)


def high_pass(gain, corner):
    frequency = np.geomspace(0.01, 1e6, 400)
    s = 1j * frequency / corner
    return frequency, gain * s / (1 + s)


def test_phase_of_high_pass():
    frequency, response = high_pass(30.0, 2.0)
    phase = spectra.phase_deg(frequency, response, 5e3)
    assert np.interp(np.log(2.0), np.log(frequency), phase) == pytest.approx(45, abs=0.5)
    assert phase[0] == pytest.approx(90, abs=0.5)
    assert np.interp(np.log(5e3), np.log(frequency), phase) == pytest.approx(0, abs=0.1)


def test_phase_of_inverting_high_pass_stays_unwrapped():
    frequency, response = high_pass(-30.0, 2.0)
    phase = spectra.phase_deg(frequency, response, 5e3)
    middle = np.interp(np.log(5e3), np.log(frequency), phase)
    assert abs(middle) == pytest.approx(180, abs=0.1)
    assert phase[0] - middle == pytest.approx(90, abs=0.5)
    assert np.all(np.abs(np.diff(phase)) < 10)


def test_phase_of_two_poles_passes_minus_180():
    frequency = np.geomspace(1, 1e8, 800)
    s = 1j * frequency
    loop = 100 / (1 + s / 10) / (1 + s / 1e4) / (1 + s / 1e6)
    phase = spectra.phase_deg(frequency, loop, 1)
    assert phase[-1] == pytest.approx(-270, abs=1)
    assert np.interp(np.log(1e4), np.log(frequency), phase) == pytest.approx(-90 - 45, abs=1)


def test_phase_bad_input():
    frequency, response = high_pass(30.0, 2.0)
    with pytest.raises(MeasurementError):
        spectra.phase_deg(frequency, response, 1e7)
    with pytest.raises(MeasurementError):
        spectra.phase_deg(frequency[:-1], response, 5e3)
    with pytest.raises(MeasurementError):
        spectra.phase_deg(frequency, np.where(frequency > 1e3, 0, response), 5e3)
    with pytest.raises(MeasurementError):
        spectra.phase_deg(frequency, np.full_like(response, np.nan), 5e3)
