# ------------------------------------------------------------------------------
# test_waveform.py
# Frequency, fundamental, output power and phase difference
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hyatune import measure
from synthetic import ngspice_time, sine, square

F17 = 17e9


@pytest.fixture
def time():
    return ngspice_time(2e-9, 1e-12)


# ------------------------------------------------------------------ frequency
def test_sine_at_17_ghz(time):
    value = sine(time, F17, amplitude=0.3, offset=2.3)
    assert measure.frequency(time, value) == pytest.approx(F17, rel=1e-3)
    assert measure.frequency(time, value, start=1e-9) == pytest.approx(F17, rel=1e-3)


def test_half_frequency_is_not_read_as_17(time):
    value = sine(time, F17 / 2, amplitude=0.3)
    assert measure.frequency(time, value) == pytest.approx(8.5e9, rel=1e-3)


def test_swapped_polarity_keeps_frequency(time):
    value = sine(time, F17, amplitude=0.3, phase_deg=37.0)
    assert measure.frequency(time, -value) == pytest.approx(F17, rel=1e-3)
    assert measure.frequency(time, -value) == pytest.approx(measure.frequency(time, value), rel=1e-4)


def test_rising_edges_not_falling(time):
    edges = measure.rising_crossings(time, np.sin(2 * np.pi * F17 * time - 1.0))
    expected = (np.arange(edges.size) + 1.0 / (2 * np.pi)) / F17
    assert edges == pytest.approx(expected, abs=0.1e-12)


def test_noisy_edges_count_once():
    time = ngspice_time(2e-9, 0.25e-12)
    rng = np.random.default_rng(4242)
    value = sine(time, F17, amplitude=0.3) + rng.normal(0.0, 0.006, time.size)
    bare = measure.rising_crossings(time, value)
    assert bare.size > 40                # noise makes extra crossings without hysteresis
    assert measure.frequency(time, value) == pytest.approx(F17, rel=1e-3)


def test_flat_signal_has_no_frequency(time):
    with pytest.raises(measure.NoOscillation):
        measure.frequency(time, np.full(time.size, 2.3) + 1e-3 * np.sin(1e9 * time))


def test_three_periods_are_too_few():
    time = ngspice_time(3.5 / F17, 1e-12)
    with pytest.raises(measure.NoOscillation):
        measure.frequency(time, sine(time, F17, amplitude=0.3))


def test_garbled_waveform_is_refused(time):
    value = sine(time, F17)
    value[100] = np.nan
    with pytest.raises(measure.BadInput):
        measure.frequency(time, value)
    with pytest.raises(measure.BadInput):
        measure.frequency(time[::-1], sine(time, F17))
    with pytest.raises(measure.BadInput):
        measure.frequency(time, sine(time, F17)[:-1])


# ------------------------------------------------------------------ fundamental
def test_fundamental_phasor(time):
    value = sine(time, F17, amplitude=0.5, phase_deg=30.0, offset=2.3)
    phasor = measure.fundamental(time, value, F17, start=1e-9)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.1)


def test_sine_reads_minus_j(time):
    value = 0.5 * np.sin(2 * np.pi * F17 * time)
    phasor = measure.fundamental(time, value, F17)
    assert phasor.real == pytest.approx(0.0, abs=1e-3)
    assert phasor.imag == pytest.approx(-0.5, rel=1e-3)


def test_square_wave_fundamental_is_4_over_pi(time):
    dense = ngspice_time(2e-9, 0.1e-12)
    phasor = measure.fundamental(dense, square(dense, F17, amplitude=0.2), F17)
    assert abs(phasor) == pytest.approx(4 / math.pi * 0.2, rel=5e-3)


def test_half_volt_into_50_ohm_is_3_98_dbm(time):
    value = sine(time, F17, amplitude=0.5, offset=2.3)
    assert measure.power_dbm(time, value, F17, load_ohm=50.0) == pytest.approx(3.9794, abs=0.01)
    assert measure.power_dbm(time, value, F17, load_ohm=25.0) == pytest.approx(6.9897, abs=0.01)


def test_flat_output_has_no_power(time):
    assert measure.power_dbm(time, np.full(time.size, 2.5), F17) < -200.0


def test_weakest_output_in_both_orders(time):
    strong = sine(time, F17, amplitude=0.5, offset=2.3)
    weak = sine(time, F17, amplitude=0.25, phase_deg=180.0, offset=2.3)
    for outputs in ((strong, weak), (weak, strong)):
        assert measure.weakest_power_dbm(time, outputs, F17) == pytest.approx(-2.0412, abs=0.01)


def test_window_shorter_than_a_period_is_refused(time):
    with pytest.raises(measure.BadInput):
        measure.fundamental(time, sine(time, F17), F17, start=1e-9, stop=1e-9 + 0.5 / F17)
    with pytest.raises(measure.BadInput):
        measure.fundamental(time, sine(time, F17), 0.0)


# ------------------------------------------------------------------ phase difference
def test_complementary_outputs_read_180(time):
    outp = sine(time, F17, amplitude=0.3, phase_deg=12.0, offset=2.3)
    outn = 4.6 - outp
    assert measure.phase_difference(time, outp, outn, F17) == pytest.approx(180.0, abs=0.01)
    assert measure.phase_difference(time, outn, outp, F17) == pytest.approx(180.0, abs=0.01)


def test_swapped_pair_reads_360_less(time):
    a = sine(time, F17, amplitude=0.3)
    b = sine(time, F17, amplitude=0.2, phase_deg=175.0)
    assert measure.phase_difference(time, a, b, F17) == pytest.approx(175.0, abs=0.05)
    assert measure.phase_difference(time, b, a, F17) == pytest.approx(185.0, abs=0.05)


def test_delay_is_a_lag(time):
    period = 1 / F17
    a = sine(time, F17, amplitude=0.3)
    b = sine(time - 0.1 * period, F17, amplitude=0.3)
    assert measure.phase_difference(time, a, b, F17) == pytest.approx(324.0, abs=0.05)
    assert measure.phase_difference(time, b, a, F17) == pytest.approx(36.0, abs=0.05)


def test_same_signal_reads_zero_not_360(time):
    a = sine(time, F17, amplitude=0.3)
    assert measure.phase_difference(time, a, a, F17) == 0.0


def test_dead_output_has_no_phase(time):
    a = sine(time, F17, amplitude=0.3)
    with pytest.raises(measure.NoOscillation):
        measure.phase_difference(time, a, np.full(time.size, 2.3), F17)


# ------------------------------------------------------------------ time average
def test_mean_over_uneven_steps(time):
    value = sine(time, F17, amplitude=1.0, offset=2.5)
    keep = time <= 30 / F17
    assert measure.mean_over(time[keep], value[keep]) == pytest.approx(2.5, abs=2e-3)
    assert measure.mean_over([0.0, 1.0, 3.0], [0.0, 1.0, 1.0]) == pytest.approx(2.5 / 3)
