# ------------------------------------------------------------------------------
# test_noise.py
# Impulse sensitivity and phase-noise sums
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import measure

F17 = 17e9
Q_MAX = 1e-13
CHARGE = 1e-15


def injection(gamma, phase, cycles=60, at_cycle=10):
    """Rising-crossing times of a run without and with one injection at phase."""
    period = 1 / F17
    reference = np.arange(cycles) * period
    moment = (at_cycle + phase / (2 * np.pi)) * period
    shift = gamma * CHARGE / Q_MAX
    perturbed = np.where(reference > moment, reference - shift / (2 * np.pi) * period, reference)
    return reference, perturbed, moment


def measured_isf(gamma_of, phases):
    shifts = []
    for phase in phases:
        reference, perturbed, moment = injection(gamma_of(phase), phase)
        shifts.append(measure.phase_shift(reference, perturbed, after=moment))
    return measure.isf_from_injection(phases, shifts, CHARGE, Q_MAX)


# ------------------------------------------------------------------ phase shift
def test_delay_is_a_negative_shift():
    reference = np.arange(40) / F17
    assert measure.phase_shift(reference, reference + 2e-12) == pytest.approx(-0.21363, rel=1e-4)
    assert measure.phase_shift(reference, reference - 2e-12) == pytest.approx(0.21363, rel=1e-4)


def test_only_crossings_after_the_injection_count():
    reference = np.arange(40) / F17
    perturbed = np.where(reference > 20 / F17, reference + 2e-12, reference)
    assert measure.phase_shift(reference, perturbed, after=20.5 / F17) == pytest.approx(-0.21363, rel=1e-4)


def test_shift_of_a_quarter_period_is_ambiguous():
    reference = np.arange(40) / F17
    with pytest.raises(measure.BadInput):
        measure.phase_shift(reference, reference + 0.3 / F17)


# ------------------------------------------------------------------ impulse sensitivity
def test_cosine_isf_has_rms_of_root_half():
    phases = 2 * np.pi * np.arange(32) / 32
    isf = measured_isf(np.cos, phases)
    assert isf.gamma == pytest.approx(np.cos(phases), abs=1e-6)
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert isf.dc == pytest.approx(0.0, abs=1e-6)


def test_offset_isf_gives_its_dc():
    phases = 2 * np.pi * np.arange(16) / 16
    isf = measured_isf(lambda phase: 0.3 + np.cos(phase), phases)
    assert isf.dc == pytest.approx(0.3, rel=1e-6)
    assert isf.rms == pytest.approx(0.76811, rel=1e-4)


def test_uneven_phases_are_weighted():
    rng = np.random.default_rng(77)
    phases = np.sort(rng.uniform(0, 2 * np.pi, 64))
    isf = measure.isf_from_injection(phases, (0.3 + np.cos(phases)) * CHARGE / Q_MAX, CHARGE, Q_MAX)
    assert isf.dc == pytest.approx(0.3, abs=0.02)
    assert isf.rms == pytest.approx(0.76811, rel=0.02)


def test_negative_charge_flips_the_shift_not_gamma():
    phases = 2 * np.pi * np.arange(8) / 8
    shifts = -np.cos(phases) * CHARGE / Q_MAX
    isf = measure.isf_from_injection(phases, shifts, -CHARGE, Q_MAX)
    assert isf.gamma == pytest.approx(np.cos(phases), abs=1e-9)


def test_phases_in_degrees_are_refused():
    degrees = np.arange(8) * 45.0
    with pytest.raises(measure.BadInput):
        measure.isf_from_injection(degrees, np.zeros(8), CHARGE, Q_MAX)
    with pytest.raises(measure.BadInput):
        measure.isf_from_injection(np.arange(8) * 0.7, np.zeros(8), 0.0, Q_MAX)


# ------------------------------------------------------------------ phase noise
# Worked by hand at 1 MHz offset:
#   white 0.25 * 1e-22 / (2 * 1e-26 * (2 pi 1e6)^2) = 3.1663e-11 -> -104.994 dBc/Hz
#   FM    (6.2e9 * 8e-9)^2 / (2 * 1e12)            = 1.2301e-9  ->  -89.101 dBc/Hz
#   total 1.2617e-9                                               ->  -88.990 dBc/Hz
WHITE = measure.WhiteSource("core", gamma_rms=0.5, current_psd=1e-22, q_max=1e-13)
FM = measure.FmSource("control", sensitivity=6.2e9, density=8e-9)


def test_white_and_fm_by_hand():
    result = measure.phase_noise([WHITE, FM], 1e6)
    assert result.parts["core"] == pytest.approx(-104.994, abs=0.01)
    assert result.parts["control"] == pytest.approx(-89.101, abs=0.01)
    assert result.total == pytest.approx(-88.990, abs=0.01)


def test_order_does_not_matter():
    forward = measure.phase_noise([WHITE, FM], 1e6)
    backward = measure.phase_noise([FM, WHITE], 1e6)
    assert backward.total == pytest.approx(forward.total, abs=1e-9)
    assert backward.parts == pytest.approx(forward.parts)


def test_both_fall_20_db_a_decade():
    near = measure.phase_noise([WHITE, FM], 1e6)
    far = measure.phase_noise([WHITE, FM], 10e6)
    assert near.total - far.total == pytest.approx(20.0, abs=0.01)


def test_silent_source_adds_nothing():
    silent = measure.FmSource("spare", sensitivity=1e9, density=0.0)
    result = measure.phase_noise([FM, silent], 1e6)
    assert result.parts["spare"] == -math.inf
    assert result.total == pytest.approx(-89.101, abs=0.01)


def test_bad_sources_are_refused():
    with pytest.raises(measure.BadInput):
        measure.phase_noise([FM, FM], 1e6)
    with pytest.raises(measure.BadInput):
        measure.phase_noise([("control", 6.2e9, 8e-9)], 1e6)
    with pytest.raises(measure.BadInput):
        measure.phase_noise([FM], 0.0)
    with pytest.raises(measure.BadInput):
        measure.phase_noise([], 1e6)
