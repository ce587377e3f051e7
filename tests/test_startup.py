# ------------------------------------------------------------------------------
# test_startup.py
# Start-up time from growing and dead waveforms
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import measure
from synthetic import ngspice_time, sine

F17 = 17e9
TAU = 0.15e-9
FINAL = 0.4
RAMP = 100e-12


def supply_ramp(time, top=2.4):
    return top * np.clip(time / RAMP, 0.0, 1.0)


def growing(time, start=1e-3):
    """A sine from a 1 mV start, e-folding every TAU, clipped at FINAL."""
    return np.minimum(start * np.exp(time / TAU), FINAL) * sine(time, F17)


@pytest.fixture
def time():
    return ngspice_time(10e-9, 1e-12)


# ------------------------------------------------------------------ growth
def test_growth_reaches_90_percent_on_time(time):
    saturation = TAU * math.log(FINAL / 1e-3)
    expected = saturation - TAU * math.log(1 / 0.9)          # 0.8829 ns
    value = growing(time)
    assert measure.startup_time(time, value) == pytest.approx(expected, abs=10e-12)


def test_supply_ramp_does_not_fool_the_envelope(time):
    expected = TAU * math.log(FINAL / 1e-3) - TAU * math.log(1 / 0.9)
    value = supply_ramp(time) + growing(time)
    assert measure.startup_time(time, value) == pytest.approx(expected, abs=10e-12)


def test_envelope_follows_amplitude_through_a_slow_ramp(time):
    value = 2.4 * np.clip(time / 1e-9, 0.0, 1.0) + sine(time, F17, FINAL)
    centres, amplitudes = measure.envelope(time, value, F17)
    inside = centres + 0.5 / F17 < 1e-9
    assert inside.sum() > 30
    assert amplitudes[inside] == pytest.approx(FINAL, rel=1e-2)


def test_slower_growth_reads_later(time):
    fast = measure.startup_time(time, growing(time))
    slow = measure.startup_time(time, growing(time, start=1e-3 / 16))
    assert slow - fast == pytest.approx(TAU * math.log(16), abs=10e-12)


def test_running_oscillator_starts_at_once(time):
    assert measure.startup_time(time, sine(time, F17, amplitude=FINAL)) == time[0]


# ------------------------------------------------------------------ dead runs
def test_flat_line_never_starts(time):
    assert measure.startup_time(time, supply_ramp(time)) == math.inf


def test_noise_floor_never_starts(time):
    rng = np.random.default_rng(31)
    value = supply_ramp(time) + rng.normal(0.0, 0.5e-3, time.size)
    assert measure.startup_time(time, value) == math.inf


def test_decaying_oscillation_never_starts(time):
    value = 0.4 * np.exp(-time / 3e-9) * sine(time, F17)
    assert measure.startup_time(time, value) == math.inf


def test_latch_after_a_burst_never_starts(time):
    value = np.where(time < 3e-9, growing(time), 0.6)
    assert measure.startup_time(time, value) == math.inf


def test_bad_arguments_are_refused(time):
    value = growing(time)
    with pytest.raises(measure.BadInput):
        measure.startup_time(time, value, threshold=90)
    with pytest.raises(measure.BadInput):
        measure.startup_time(time, value, final_window=20e-9)


# ------------------------------------------------------------------ clipped waves
def clipped(time, drift):
    """A growing wave clipped at FINAL, its frequency settling by `drift` over 3 ns."""
    freq = F17 * (1 + drift * np.exp(-time / 3e-9))
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    swing = np.minimum(1e-3 * np.exp(time / TAU), 3 * FINAL) * np.sin(phase)
    return np.clip(swing, -FINAL, FINAL)


def test_drifting_clipped_wave_reads_as_a_steady_one(time):
    # The fitted fundamental of a clipped wave beat against its window while the
    # frequency settled by 1.5%, and read 5.5 ns late in a whole-circuit run.
    steady = measure.startup_time(time, clipped(time, 0.0))
    drifting = measure.startup_time(time, clipped(time, 0.015))
    assert steady < 1.5e-9
    assert drifting == pytest.approx(steady, abs=20e-12)
