# ------------------------------------------------------------------------------
# test_settling.py
# Settling time, moving mean and largest excursion
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import measure
from synthetic import ngspice_time, sine

F17 = 17e9
TAU = 0.4e-9


@pytest.fixture
def time():
    return ngspice_time(10e-9, 1e-12)


def kick(time, height=0.9, at=0.1e-9):
    """A step of `height` at `at` that decays with TAU, like VCTRL after the ramp."""
    return np.where(time < at, 0.0, height * np.exp(-(time - at) / TAU))


# ------------------------------------------------------------------ settling
def test_decay_settles_when_it_enters_the_band(time):
    # 0.9 exp(-t/TAU) falls to 10 mV after TAU ln 90
    expected = 0.1e-9 + TAU * math.log(0.9 / 10e-3)
    assert measure.settling_time(time, kick(time), 10e-3) == pytest.approx(expected, abs=2e-12)


def test_negative_kick_settles_alike(time):
    expected = 0.1e-9 + TAU * math.log(0.9 / 10e-3)
    assert measure.settling_time(time, -kick(time), 10e-3) == pytest.approx(expected, abs=2e-12)


def test_settling_is_measured_to_the_given_final_value(time):
    value = 1.5 + kick(time)
    assert measure.settling_time(time, value, 10e-3, final=1.5) == pytest.approx(
        0.1e-9 + TAU * math.log(90), abs=2e-12)
    assert measure.settling_time(time, value, 10e-3, final=1.6) == math.inf


def test_a_quiet_node_settles_at_once(time):
    assert measure.settling_time(time, np.full(time.size, 0.27), 10e-3) == time[0]


def test_a_late_disturbance_counts(time):
    value = kick(time) + np.where((time > 6e-9) & (time < 6.2e-9), 0.05, 0.0)
    assert 6.1e-9 < measure.settling_time(time, value, 10e-3) < 6.21e-9


@pytest.mark.parametrize("band", [0.0, -1e-3, np.nan])
def test_band_must_be_positive(time, band):
    with pytest.raises(measure.BadInput):
        measure.settling_time(time, kick(time), band)


# ------------------------------------------------------------------ moving mean
def test_moving_mean_removes_the_ripple(time):
    value = 0.23 + 0.05 * sine(time, F17) + kick(time, 0.1)
    ends, means = measure.moving_mean(time, value, 1 / F17)
    late = ends > 4e-9
    assert means[late] == pytest.approx(0.23, abs=2e-4)
    assert ends[0] == pytest.approx(time[0] + (63 / 64) / F17, rel=1e-6)


def test_moving_mean_of_a_ramp_lags_half_a_window():
    time = np.linspace(0, 2e-9, 4001)
    ends, means = measure.moving_mean(time, time * 1e9, 0.2e-9)
    assert means == pytest.approx(ends * 1e9 - 0.5 * 0.2 * 63 / 64, abs=1e-3)


def test_moving_mean_refuses_a_window_longer_than_the_run(time):
    with pytest.raises(measure.BadInput):
        measure.moving_mean(time, kick(time), 20e-9)


# ------------------------------------------------------------------ excursion
@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_keeps_its_sign_and_time(time, sign):
    value = 0.75 + sign * kick(time, 0.9, 0.2e-9)
    excursion, when = measure.largest_excursion(time, value, 0.75)
    assert excursion == pytest.approx(sign * 0.9, abs=5e-3)
    assert when == pytest.approx(0.2e-9, abs=2e-12)


def test_excursion_picks_the_larger_of_two_in_either_order(time):
    small = kick(time, 0.3, 1e-9)
    large = -kick(time, 0.6, 5e-9)
    for first, second, expected in ((small, large, -0.6), (-large, -small, 0.6)):
        excursion, _ = measure.largest_excursion(time, first + second)
        assert excursion == pytest.approx(expected, abs=5e-3)


def test_excursion_against_a_moving_reference(time):
    reference = 1.5 * np.clip(time / 1e-9, 0, 1)
    excursion, _ = measure.largest_excursion(time, reference + kick(time, 0.2, 3e-9), reference)
    assert excursion == pytest.approx(0.2, abs=2e-3)


def test_excursion_refuses_garbled_input(time):
    with pytest.raises(measure.BadInput):
        measure.largest_excursion(time[:-1], kick(time))
    value = kick(time)
    value[10] = np.nan
    with pytest.raises(measure.BadInput):
        measure.largest_excursion(time, value)
