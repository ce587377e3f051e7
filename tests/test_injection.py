# ------------------------------------------------------------------------------
# test_injection.py
# Crossings, phase steps and ISF grids of the phase-noise bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import pnoise
from synthetic import ngspice_time

F17 = 17e9
PERIOD = 1 / F17


def stepped(time, steps):
    """sin(2 pi f t + phi(t)), phi rising by each (time, step) pair at that time."""
    phase = np.zeros_like(time)
    for when, step in steps:
        phase += np.where(time >= when, step, 0.0)
    return np.sin(2 * np.pi * F17 * time + phase)


# ------------------------------------------------------------------ crossings
def test_crossings_of_a_sine_fall_on_its_zeros():
    time = ngspice_time(1e-9, 0.5e-12)
    found, rising = pnoise.crossings(time, np.sin(2 * np.pi * F17 * time))
    expected = np.arange(1, found.size + 1) * 0.5 * PERIOD
    assert found == pytest.approx(expected, abs=1e-4 * PERIOD)
    assert not rising[0] and rising[1]


def test_swapped_polarity_swaps_the_rising_flags():
    time = ngspice_time(1e-9, 0.5e-12)
    value = np.sin(2 * np.pi * F17 * time)
    _, rising = pnoise.crossings(time, value)
    _, flipped = pnoise.crossings(time, -value)
    assert np.all(rising == ~flipped)


# ------------------------------------------------------------------ phase steps
def test_steps_of_known_size_and_sign_are_read_back():
    time = ngspice_time(6e-9, 0.25e-12)
    centres = np.array([2e-9 + 0.3 * PERIOD, 4e-9 + 0.7 * PERIOD])
    reference = (time, stepped(time, []))
    injected = (time, stepped(time, [(centres[0], 0.10), (centres[1], -0.05)]))
    starts = centres - 0.1 * PERIOD
    phases, steps = pnoise.injection_steps(reference, injected, centres, starts, 6e-9, PERIOD, 3)
    assert steps == pytest.approx([0.10, -0.05], abs=2e-3)
    assert phases[0] == pytest.approx(2 * np.pi * 0.3, abs=0.02)


def test_a_kick_that_turns_a_crossing_back_is_read_past():
    time = ngspice_time(6e-9, 0.1e-12)
    # a rising zero crossing of the injected run, struck by a pulse that pushes it back below zero
    crossing = round(3e-9 * F17) * PERIOD
    starts = np.array([crossing - 0.1e-12])
    centres = starts + 0.4e-12
    clean = stepped(time, [(centres[0], 0.05)])
    value = clean - 0.2 * np.exp(-np.square((time - crossing - 1e-12) / 0.3e-12))
    assert pnoise.crossings(time, value)[0].size == pnoise.crossings(time, clean)[0].size + 2
    phases, steps = pnoise.injection_steps((time, stepped(time, [])), (time, value), centres, starts,
                                           6e-9, PERIOD, 3)
    assert steps == pytest.approx([0.05], abs=2e-3)
    assert phases[0] == pytest.approx(0.0, abs=0.05) or phases[0] == pytest.approx(2 * np.pi, abs=0.05)


def test_a_step_over_a_quarter_cycle_is_refused():
    time = ngspice_time(4e-9, 0.25e-12)
    centre = np.array([2e-9])
    injected = (time, stepped(time, [(centre[0], 2.0)]))
    with pytest.raises(pnoise.MeasurementFailed):
        pnoise.injection_steps((time, stepped(time, [])), injected, centre, centre, 4e-9, PERIOD, 3)


# ------------------------------------------------------------------ grids
def test_grid_interpolation_wraps_round_the_cycle():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 0.0, 0.0, 1.0])
    found = pnoise.on_grid(phases, values, np.array([0.5, 6.0, 0.5 + 2 * math.pi]))
    assert found == pytest.approx([1.0, 1.0, 1.0])
    # between 6.0 and 0.5 + 2 pi the spline bulges above both samples, as a periodic curve must
    assert pnoise.on_grid(phases, values, np.array([0.1]))[0] > 1.0


def test_twelve_samples_give_a_second_harmonic_within_half_a_percent():
    phases = 0.3 + np.linspace(0, 2 * np.pi, 12, endpoint=False)
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    found = pnoise.on_grid(phases, np.cos(2 * phases), grid)
    assert np.max(np.abs(found - np.cos(2 * grid))) < 5e-3


def test_unsorted_and_wrapped_phases_are_accepted():
    phases = np.array([4.0, 0.5, 2.0 + 2 * np.pi, 6.0])
    values = np.sin(phases)
    assert pnoise.on_grid(phases, values, np.array([2.0]))[0] == pytest.approx(np.sin(2.0))


def test_two_samples_at_one_phase_fail():
    with pytest.raises(pnoise.MeasurementFailed):
        pnoise.on_grid(np.array([0.5, 0.5, 2.0, 4.0]), np.ones(4), 16)


def test_harmonic_rms_of_a_cosine_is_one_over_root_two():
    grid = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    rms = pnoise.harmonic_rms(np.cos(grid) + 0.5 * np.sin(3 * grid))
    assert rms[0] == pytest.approx(1 / math.sqrt(2))
    assert rms[1] == pytest.approx(0.0, abs=1e-12)
    assert rms[2] == pytest.approx(0.5 / math.sqrt(2))


# ------------------------------------------------------------------ cycle averages
def test_periodic_mean_recovers_a_waveform_locked_to_the_cycle():
    time = ngspice_time(2e-9, 0.25e-12)
    reference = (time, np.sin(2 * np.pi * F17 * time))
    current = 1e-3 + 0.5e-3 * np.cos(2 * np.pi * F17 * time)
    found = pnoise.periodic_mean(reference, time, current, 0.2e-9, 1.9e-9, 360)
    phase = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    # a rising zero of sin is phase zero, where cos is at its peak
    assert found == pytest.approx(1e-3 + 0.5e-3 * np.cos(phase), abs=2e-6)


def test_periodic_mean_of_a_shifted_waveform_is_shifted():
    time = ngspice_time(2e-9, 0.25e-12)
    reference = (time, np.sin(2 * np.pi * F17 * time))
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * F17 * time)
    found = pnoise.periodic_mean(reference, time, current, 0.2e-9, 1.9e-9, 4)
    assert found == pytest.approx([1e-3, 1.5e-3, 1e-3, 0.5e-3], abs=2e-6)


def test_periodic_mean_needs_two_whole_cycles():
    time = ngspice_time(2e-9, 0.25e-12)
    reference = (time, np.sin(2 * np.pi * F17 * time))
    with pytest.raises(pnoise.MeasurementFailed):
        pnoise.periodic_mean(reference, time, np.ones_like(time), 1.0e-9, 1.0e-9 + 1.5 * PERIOD, 64)


# ------------------------------------------------------------------ weighted shot noise
def test_shot_noise_on_half_the_cycle_doubles_its_rms_weight():
    grid = 720
    isf = np.r_[np.ones(grid // 2), np.zeros(grid // 2)]
    current = np.r_[2e-3 * np.ones(grid // 2), np.zeros(grid // 2)]
    weighted, mean = pnoise.weighted_isf(isf, current)
    assert mean == pytest.approx(1e-3)
    # stationary: mean(isf^2) = 0.5; the current flows only where the ISF is 1
    assert np.mean(weighted ** 2) == pytest.approx(1.0)


def test_shot_noise_where_the_isf_is_zero_weighs_nothing():
    grid = 720
    isf = np.r_[np.ones(grid // 2), np.zeros(grid // 2)]
    current = np.r_[np.zeros(grid // 2), 2e-3 * np.ones(grid // 2)]
    weighted, _ = pnoise.weighted_isf(isf, current)
    assert np.mean(weighted ** 2) == pytest.approx(0.0)


def test_steady_current_leaves_the_isf_alone():
    isf = np.sin(np.linspace(0, 2 * np.pi, 64, endpoint=False))
    weighted, mean = pnoise.weighted_isf(isf, np.full(64, 3e-3))
    assert mean == pytest.approx(3e-3)
    assert weighted == pytest.approx(isf)


@pytest.mark.parametrize("current", [np.full(64, -1e-3), np.full(63, 1e-3), np.r_[np.nan, np.ones(63)]])
def test_negative_short_or_garbled_current_fails(current):
    with pytest.raises(pnoise.MeasurementFailed):
        pnoise.weighted_isf(np.ones(64), current)


# ------------------------------------------------------------------ settling
def relaxing(time, kicks, cycles):
    """A sine whose phase steps at each kick and then moves a further half step, decaying by e per `cycles`."""
    phase = np.zeros_like(time)
    for when, step in kicks:
        age = np.clip((time - when) / PERIOD, 0.0, None)
        phase += np.where(time >= when, step * (1.5 - 0.5 * np.exp(-age / cycles)), 0.0)
    return np.sin(2 * np.pi * F17 * time + phase)


def test_settling_of_clean_steps_is_nil():
    time = ngspice_time(4e-9, 0.25e-12)
    starts = np.array([1e-9, 2e-9])
    reference = (time, stepped(time, []))
    injected = (time, stepped(time, [(start + 0.4e-12, 0.05) for start in starts]))
    drift = pnoise.settling(reference, injected, starts, 3e-9, PERIOD, 3)
    assert drift == pytest.approx([0.0, 0.0], abs=1e-4)


def test_settling_reads_a_slow_tail_inside_the_window():
    time = ngspice_time(4e-9, 0.25e-12)
    starts = np.array([1e-9, 2e-9])
    reference = (time, stepped(time, []))
    injected = (time, relaxing(time, [(start, 0.04) for start in starts], 3.0))
    drift = pnoise.settling(reference, injected, starts, 3e-9, PERIOD, 3)
    # 17 cycles apart: the last cycle sits about 0.01 rad x exp(-15.5/3) above the window
    assert np.all(drift > 0) and np.all(drift < 2e-4)
    slow = (time, relaxing(time, [(start, 0.04) for start in starts], 8.0))
    assert np.all(pnoise.settling(reference, slow, starts, 3e-9, PERIOD, 3) > 5 * drift)


def test_lagging_levels_approach_the_settled_one():
    time = ngspice_time(4e-9, 0.25e-12)
    starts = np.array([1e-9, 2e-9])
    reference = (time, stepped(time, []))
    injected = (time, relaxing(time, [(start, 0.04) for start in starts], 2.0))
    lag = pnoise.lagging(reference, injected, starts, 3e-9, PERIOD, 2, {4: 4 * PERIOD, 10: 10 * PERIOD})
    # the window of cycles 2 to 4 still lacks about 0.02 rad x exp(-3/2)
    assert lag[4] == pytest.approx([-0.02 * math.exp(-1.5)] * 2, rel=0.35)
    assert np.all(np.abs(lag[10]) < np.abs(lag[4]) / 10)


def test_mean_phase_goes_round_the_circle():
    found = pnoise.mean_phase([np.array([0.1, 3.0]), np.array([2 * np.pi - 0.1, 3.2])])
    assert found == pytest.approx([0.0, 3.1], abs=1e-12)
    assert np.all(found < 2 * np.pi)
