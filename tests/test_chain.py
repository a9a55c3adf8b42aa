import numpy as np
import pytest

from plesiowake import chain
from plesiowake.waves import MeasurementError

SUPPLY = 1.8


def dout_for(bits, latency=15e-6, start=chain.PATTERN_START, end=1.1e-3, step=0.1e-6, glitch=None):
    """An ideal DOUT that follows the bits after a latency, with 0.2 us edges."""
    time = np.arange(0, end, step)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        begin = start + index * chain.BIT_TIME + latency
        level[(time >= begin) & (time < begin + chain.BIT_TIME)] = bit
    if glitch is not None:
        level[(time >= glitch) & (time < glitch + 2e-6)] = 1 - level[(time >= glitch)][0]
    return time, SUPPLY * level


def test_pattern_msb_first():
    assert chain.pattern_bits() == [1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1]
    assert chain.own_edges([1, 0, 1]) == 4


def test_clean_decode():
    bits = chain.pattern_bits()
    assert chain.bit_errors(*dout_for(bits), SUPPLY) == 0


def test_inverted_dout_fails_every_bit():
    time, dout = dout_for(chain.pattern_bits())
    assert chain.bit_errors(time, SUPPLY - dout, SUPPLY) >= 16


def test_late_dout_misses_bits():
    # 40 us late puts the 37.5 us sampling instant before the new level
    bits = chain.pattern_bits()
    errors = chain.bit_errors(*dout_for(bits, latency=40e-6), SUPPLY)
    assert errors == sum(1 for before, after in zip([0, *bits], bits) if before != after)


def test_glitch_counts_extra_edges():
    time, dout = dout_for(chain.pattern_bits(), glitch=900e-6)
    assert chain.bit_errors(time, dout, SUPPLY) == 2


def test_short_record_fails():
    time, dout = dout_for(chain.pattern_bits(), end=0.95e-3)
    with pytest.raises(MeasurementError):
        chain.bit_errors(time, dout, SUPPLY)


def test_idle_toggles():
    time, dout = dout_for(chain.pattern_bits(), glitch=100e-6)
    assert chain.idle_toggles(time, dout, SUPPLY) == 2
    time, dout = dout_for(chain.pattern_bits())
    assert chain.idle_toggles(time, dout, SUPPLY) == 0
    assert chain.idle_toggles(time, SUPPLY + 0 * dout, SUPPLY) == 1


def test_mean_current_known_answer():
    time = np.linspace(0, 300e-6, 3001)
    current = np.where(time < 125e-6, -2e-6, -4e-6)
    # 75 us at -2 uA and 75 us at -4 uA inside the 50 to 200 us window
    assert chain.mean_current(time, current) == pytest.approx(-3e-6, rel=2e-3)


def test_mean_current_short_record():
    with pytest.raises(MeasurementError):
        chain.mean_current(np.linspace(0, 100e-6, 11), np.zeros(11))


# EYE

def test_eye_of_ideal_dout():
    # rise and fall 15 us late: every offset from 15 us to the bit's end reads right
    bits = chain.pattern_bits()
    opening, closing = chain.eye(*dout_for(bits), SUPPLY)
    assert opening == pytest.approx(15e-6, abs=0.15e-6)
    assert closing == pytest.approx(50e-6, abs=0.15e-6)
    assert chain.eye_margin((opening, closing)) == pytest.approx(12.5e-6, abs=0.15e-6)


def test_eye_closes_with_slow_fall():
    # a fall 30 us late but a rise 10 us late: the late fall sets the opening
    bits = chain.pattern_bits()
    time, dout = dout_for(bits, latency=10e-6)
    late = dout_for(bits, latency=30e-6)[1]
    falling = (dout < late)
    dout = np.where(falling, late, dout)
    opening, closing = chain.eye(time, dout, SUPPLY)
    assert opening == pytest.approx(30e-6, abs=0.15e-6)
    assert chain.eye_margin((opening, closing)) == pytest.approx(7.5e-6, abs=0.15e-6)


def test_eye_margin_sign_and_nearer_edge():
    assert chain.eye_margin((10e-6, 40e-6)) == pytest.approx(2.5e-6)
    assert chain.eye_margin((40e-6, 50e-6)) == pytest.approx(-2.5e-6)
    assert chain.eye_margin((20e-6, 50e-6)) == pytest.approx(12.5e-6)
    assert chain.eye_margin((35e-6, 39e-6)) == pytest.approx(1.5e-6)


def test_eye_of_inverted_dout_is_closed():
    time, dout = dout_for(chain.pattern_bits())
    assert chain.eye(time, SUPPLY - dout, SUPPLY) is None


def test_eye_needs_the_whole_pattern():
    time, dout = dout_for(chain.pattern_bits(), end=0.6e-3)
    with pytest.raises(MeasurementError):
        chain.eye(time, dout, SUPPLY)
