# ------------------------------------------------------------------------------
# test_loop.py
# Loop-gain crossing finder on wrapped and unwrapped phase
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import measure

CROSSING = 101e9
GAIN = 0.41


def three_poles(freq):
    """Inverting loop, three equal poles, crossing at 101 GHz with gain 0.41.

    A 1 kHz high-pass, like the bench's coupling, makes the low end lead, so the
    wrapped phase jumps from -180 to +180 near 4 MHz.
    """
    pole = CROSSING / math.sqrt(3)
    coupling = 1j * freq / 1e3 / (1 + 1j * freq / 1e3)
    return -8 * GAIN * coupling / (1 + 1j * freq / pole) ** 3


@pytest.fixture
def sweep():
    freq = np.logspace(6, 12, 601)
    response = three_poles(freq)
    return freq, np.abs(response), np.angle(response, deg=True)


def test_unwrapped_phase_finds_the_true_crossing(sweep):
    freq, mag, wrapped = sweep
    crossing = measure.crossing_180(freq, mag, np.degrees(np.unwrap(np.radians(wrapped))))
    assert crossing.freq == pytest.approx(CROSSING, rel=5e-3)
    assert crossing.gain == pytest.approx(GAIN, rel=1e-2)


def test_wrapped_phase_is_refused(sweep):
    freq, mag, wrapped = sweep
    assert np.max(np.abs(np.diff(wrapped))) > 300      # the case holds a wrap
    with pytest.raises(measure.BadInput, match="wrapped"):
        measure.crossing_180(freq, mag, wrapped)


def test_two_poles_never_cross():
    freq = np.logspace(6, 12, 601)
    response = -10 / (1 + 1j * freq / 20e9) ** 2
    phase = np.degrees(np.unwrap(np.angle(response)))
    assert measure.crossing_180(freq, np.abs(response), phase) is None


def test_crossing_direction_is_its_own():
    # the phase turns -240 by 100 GHz and back to +30 by 1 THz; first crossing 5.62 GHz
    log_f = np.linspace(6, 12, 601)
    turned = np.interp(log_f, [6, 11, 12], [0.0, -240.0, 30.0])
    freq = 10 ** log_f
    mag = np.linspace(5, 1, log_f.size)
    expected = 10 ** (6 + 5 * 180 / 240)
    for sign in (1, -1):
        crossing = measure.crossing_180(freq, mag, 180.0 + sign * turned)
        assert crossing.freq == pytest.approx(expected, rel=1e-3)


def test_crossing_below_5_ghz_is_skipped():
    log_f = np.linspace(6, 12, 601)
    turned = np.interp(log_f, [6, 9, 9.5, 10, 12], [0.0, -200.0, -100.0, -100.0, -300.0])
    freq = 10 ** log_f
    crossing = measure.crossing_180(freq, np.ones(freq.size), turned)
    assert crossing.freq == pytest.approx(10 ** (10 + 2 * 80 / 200), rel=1e-3)


def test_garbled_sweep_is_refused(sweep):
    freq, mag, wrapped = sweep
    phase = np.degrees(np.unwrap(np.radians(wrapped)))
    with pytest.raises(measure.BadInput):
        measure.crossing_180(freq[::-1], mag, phase)
    with pytest.raises(measure.BadInput):
        measure.crossing_180(freq, mag[:-1], phase)
    mag = mag.copy()
    mag[5] = np.nan
    with pytest.raises(measure.BadInput):
        measure.crossing_180(freq, mag, phase)
