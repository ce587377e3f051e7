# ------------------------------------------------------------------------------
# test_sweep.py
# Neighbour steps, cycle frequencies, bins and spreads
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from hyatune import measure
from synthetic import ngspice_time

# frequencies of an eleven-point sweep, GHz; the smallest rise (0.2) and the
# largest (2.0) are placed at either end in turn
RISES = [0.2, 1.0, 1.1, 1.2, 0.9, 1.0, 1.3, 1.1, 1.0, 2.0]


# ------------------------------------------------------------------ neighbour steps
@pytest.mark.parametrize("rises", [RISES, RISES[::-1]])
def test_steps_find_the_smallest_and_largest_rise(rises):
    freqs = 12.0 + np.r_[0.0, np.cumsum(rises)]
    steps = measure.neighbour_steps(freqs)
    assert steps.min() == pytest.approx(0.2)
    assert steps.max() == pytest.approx(2.0)
    assert np.argmin(steps) == rises.index(0.2)


def test_a_fall_reads_negative():
    steps = measure.neighbour_steps([12.0, 13.0, 12.5, 14.0])
    assert steps == pytest.approx([1.0, -0.5, 1.5])


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan, 2.0], [[1.0, 2.0]]])
def test_steps_refuse_a_garbled_sweep(values):
    with pytest.raises(measure.BadInput):
        measure.neighbour_steps(values)


# ------------------------------------------------------------------ cycle frequencies
def chirp(time, f0, rate):
    """cos of a phase whose frequency rises linearly, f0 + rate t."""
    return np.cos(2 * np.pi * (f0 * time + 0.5 * rate * time ** 2))


def test_cycle_frequencies_follow_a_chirp():
    time = ngspice_time(20e-9, 0.5e-12)
    f0, rate = 12e9, 0.5e9 / 1e-9          # 12 GHz rising 0.5 GHz per ns
    centres, freqs = measure.cycle_frequencies(time, chirp(time, f0, rate))
    assert centres.size > 200
    assert freqs == pytest.approx(f0 + rate * centres, rel=2e-3)


def test_cycle_frequencies_of_a_falling_chirp_fall():
    time = ngspice_time(10e-9, 0.5e-12)
    centres, freqs = measure.cycle_frequencies(time, chirp(time, 20e9, -0.5e9 / 1e-9))
    assert np.all(np.diff(freqs) < 0)
    assert freqs[0] == pytest.approx(20e9, rel=5e-3)


def test_cycle_frequencies_of_a_flat_line_fail():
    time = ngspice_time(2e-9, 0.5e-12)
    with pytest.raises(measure.NoOscillation):
        measure.cycle_frequencies(time, np.full(time.size, 1.2))


# ------------------------------------------------------------------ bins
def test_bins_average_their_own_points():
    x = np.array([0.0, 0.004, 0.012, 0.018, 0.02])
    y = np.array([1.0, 3.0, 10.0, 20.0, 7.0])
    means = measure.binned_means(x, y, [0.0, 0.01, 0.02])
    assert means == pytest.approx([2.0, (10.0 + 20.0 + 7.0) / 3])


def test_an_empty_bin_is_refused():
    x = np.array([0.001, 0.002, 0.025])
    with pytest.raises(measure.BadInput, match="no point"):
        measure.binned_means(x, x, [0.0, 0.01, 0.02, 0.03])


@pytest.mark.parametrize("edges", [[0.0], [0.0, 0.02, 0.01], [0.0, np.nan]])
def test_bad_edges_are_refused(edges):
    with pytest.raises(measure.BadInput):
        measure.binned_means([0.005], [1.0], edges)


# ------------------------------------------------------------------ spread
def test_spread_of_known_values():
    mean, sigma, least, greatest = measure.spread([16.0, 17.0, 18.0, 19.0])
    assert mean == pytest.approx(17.5)
    assert sigma == pytest.approx(np.sqrt(5.0 / 3.0))
    assert (least, greatest) == (16.0, 19.0)
    assert measure.spread([19.0, 16.0, 18.0, 17.0])[2:] == (16.0, 19.0)


@pytest.mark.parametrize("values", [[17.0], [17.0, np.inf], []])
def test_spread_refuses_too_few_or_bad_values(values):
    with pytest.raises(measure.BadInput):
        measure.spread(values)
