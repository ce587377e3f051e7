# ------------------------------------------------------------------------------
# test_model.py
# Frequency readings and fits behind the model bench
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from hyatune import measure, model_fit, readers
from cases import make_cases

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ENDS = [make_cases.MODEL_DWELL * (index + 1) for index in range(len(make_cases.MODEL_FREQS))]
WINDOW = 0.45e-9

# parameters near the tt fit, for curves of known shape
KNOWN = dict(s_v=0.748, s_w=0.22, s_a2=-0.053, s_a3=0.047,
             f_i0=0.636e-3, f_i1=0.55e-3, f_i2=2.4e-3, f_vk=0.97, f_w=0.09,
             c_0=12.0e9, c_1=5.6e9, c_2=4.8e9, c_3=-1.7e9, c_f=1.5e12, f_iref=0.636e-3)


def sweep_from(params, vctrl):
    share = model_fit.steering(vctrl, params)
    total = 4e-3
    followers = np.tile(model_fit.follower(vctrl, params), (4, 1))
    return model_fit.ControlSweep(vctrl=vctrl, tail_a=share * total, tail_b=(1 - share) * total,
                                  followers=followers, feeds=np.zeros((4, vctrl.size)),
                                  supply=np.zeros(vctrl.size))


# ------------------------------------------------------------------ readings
def test_stepped_sine_reads_each_known_frequency():
    time, (outp, outn) = readers.read_wrdata(CASES / "model_steps.txt", 2)
    freqs = model_fit.step_frequencies(time, outp, outn, ENDS, WINDOW)
    assert freqs == pytest.approx(make_cases.MODEL_FREQS, rel=5e-4)


def test_swapped_polarity_reads_the_same_frequencies():
    time, (outp, outn) = readers.read_wrdata(CASES / "model_steps.txt", 2)
    swapped_time, (swapped_p, swapped_n) = readers.read_wrdata(CASES / "model_swapped.txt", 2)
    assert swapped_p == pytest.approx(outn, abs=0)
    straight = model_fit.step_frequencies(time, outp, outn, ENDS, WINDOW)
    swapped = model_fit.step_frequencies(swapped_time, swapped_p, swapped_n, ENDS, WINDOW)
    assert swapped == pytest.approx(straight, rel=2e-4)


def test_swapped_polarity_keeps_output_currents():
    time, (outp, outn) = readers.read_wrdata(CASES / "model_steps.txt", 2)
    freq = make_cases.MODEL_FREQS[2]
    start, stop = ENDS[2] - WINDOW, ENDS[2]
    straight = model_fit.output_currents(time, outp, outn, freq, start, stop, 50, 50, 2.5)
    swapped = model_fit.output_currents(time, outn, outp, freq, start, stop, 50, 50, 2.5)
    assert swapped == pytest.approx(straight, rel=1e-9)
    assert straight[0] == pytest.approx((2.5 - 2.21) / 25, rel=1e-3)
    assert straight[1] == pytest.approx(0.18 / 25, rel=2e-3)


def test_truncated_model_run_fails():
    with pytest.raises(measure.BadInput, match="cut off"):
        readers.read_wrdata(CASES / "model_truncated.txt", 2)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(measure.BadInput, match="no such file"):
        readers.read_wrdata(tmp_path / "model.txt", 2)


def test_window_without_oscillation_fails():
    time, (outp, outn) = readers.read_wrdata(CASES / "model_steps.txt", 2)
    with pytest.raises(measure.NoOscillation):
        model_fit.step_frequencies(time, outp, outp, ENDS, WINDOW)


# ------------------------------------------------------------------ fits
def test_steering_and_follower_fits_recover_their_curves():
    vctrl = np.linspace(0, 1.5, 61)
    sweep = sweep_from(KNOWN, vctrl)
    steering, worst = model_fit.fit_steering(sweep)
    assert worst < 1e-4
    assert model_fit.steering(vctrl, steering) == pytest.approx(sweep.share, abs=1e-4)
    follower, worst = model_fit.fit_follower(sweep)
    assert worst < 1e-6
    assert model_fit.follower(vctrl, follower) == pytest.approx(sweep.follower, rel=1e-3)


def test_core_fit_recovers_frequencies_between_levels():
    levels = np.linspace(0, 1.5, 9)
    fitted, residual = model_fit.fit_core(levels, model_fit.frequency(levels, KNOWN), KNOWN)
    assert residual < 1e-9
    between = np.linspace(0.05, 1.45, 15)
    assert model_fit.frequency(between, KNOWN | fitted) == pytest.approx(
        model_fit.frequency(between, KNOWN), rel=1e-9)


def test_core_fit_needs_more_levels_than_terms():
    levels = np.linspace(0, 1.5, 5)
    with pytest.raises(model_fit.FitFailed):
        model_fit.fit_core(levels, model_fit.frequency(levels, KNOWN), KNOWN)


def test_steering_fit_fails_on_a_ripple():
    vctrl = np.linspace(0, 1.5, 61)
    sweep = sweep_from(KNOWN, vctrl)
    share = np.clip(sweep.share + 0.05 * np.sin(2 * np.pi * vctrl / 0.2), 0.0, 1.0)
    sweep.tail_a, sweep.tail_b = share * 4e-3, (1 - share) * 4e-3
    with pytest.raises(model_fit.FitFailed):
        model_fit.fit_steering(sweep)


def test_gain_at_17_ghz_and_error():
    vctrl = np.linspace(0, 1.5, 151)
    freqs = 12e9 + 8e9 * vctrl
    gain, where = model_fit.gain_at(vctrl, freqs, 17e9)
    assert gain == pytest.approx(8e9, rel=1e-9)
    assert where == pytest.approx(0.625, abs=1e-9)
    assert model_fit.largest_error_pct([10.3, 20.0], [10.0, 20.2]) == pytest.approx(3.0)
    with pytest.raises(measure.BadInput):
        model_fit.gain_at(vctrl, freqs, 30e9)
    with pytest.raises(measure.BadInput):
        model_fit.largest_error_pct([1.0], [1.0, 2.0])


def test_parameter_that_is_not_finite_stops_the_instance_line():
    with pytest.raises(model_fit.FitFailed, match="c_1"):
        model_fit.instance_parameters(KNOWN | {"c_1": float("nan")})
