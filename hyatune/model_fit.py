# ------------------------------------------------------------------------------
# model_fit.py
# Parameters of the Hyatune Verilog-A model from block simulations
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
from scipy.optimize import curve_fit

from hyatune import measure

# parameter names of model/hyatune.va, grouped by the block simulation that sets them
STEERING  = ("s_v", "s_w", "s_a2", "s_a3")
FOLLOWER  = ("f_i0", "f_i1", "f_i2", "f_vk", "f_w")
CORE      = ("c_0", "c_1", "c_2", "c_3", "c_f", "f_iref")
OUTPUT    = ("o_d0", "o_d1", "o_a0", "o_a1", "o_a2")
SUPPLY    = ("p_0", "p_1")


class FitFailed(RuntimeError):
    """A block's data could not be fitted within its tolerance."""


@dataclasses.dataclass
class ControlSweep:
    """Converter, bias and mirror against VCTRL (V); currents in A, positive into the mirror."""
    vctrl: np.ndarray
    tail_a: np.ndarray
    tail_b: np.ndarray
    followers: np.ndarray
    feeds: np.ndarray
    supply: np.ndarray

    @property
    def share(self):
        return self.tail_a / (self.tail_a + self.tail_b)

    @property
    def follower(self):
        return np.mean(self.followers, axis=0)


# ------------------------------------------------------------------ equations
def steering(vctrl, p):
    """Pair A's share of the tail, as the model computes it."""
    x = (vctrl - p["s_v"]) / p["s_w"]
    return 0.5 * (1.0 + np.tanh(0.5 * (x + p["s_a2"] * x ** 2 + p["s_a3"] * x ** 3)))


def follower(vctrl, p):
    """Each follower's current in A, as the model computes it."""
    return p["f_i0"] + p["f_i1"] * vctrl + p["f_i2"] * p["f_w"] * np.logaddexp(0.0, (vctrl - p["f_vk"]) / p["f_w"])


def core_terms(share, current, reference):
    share = np.asarray(share, dtype=float)
    return np.column_stack([np.ones_like(share), share, share ** 2, share ** 3, current - reference])


def frequency(vctrl, p):
    """Oscillation frequency in Hz, as the model computes it."""
    vctrl = np.asarray(vctrl, dtype=float)
    terms = core_terms(steering(vctrl, p), follower(vctrl, p), p["f_iref"])
    return terms @ np.array([p[name] for name in CORE[:5]])


# ------------------------------------------------------------------ fits
def _fit(function, x, y, start, names, tolerance, what):
    try:
        values, _ = curve_fit(function, x, y, p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitFailed(f"{what}: {error}") from None
    worst = float(np.max(np.abs(function(x, *values) - y)))
    if worst > tolerance:
        raise FitFailed(f"{what}: fit misses by {worst:.4g}, more than {tolerance:.4g}")
    return dict(zip(names, (float(value) for value in values))), worst


def fit_steering(sweep):
    """Logistic with a cubic argument through pair A's share; 0.02 of the tail at worst."""
    def share(vctrl, *values):
        return steering(vctrl, dict(zip(STEERING, values)))
    middle = float(np.interp(0.5, sweep.share, sweep.vctrl))
    fitted, worst = _fit(share, sweep.vctrl, sweep.share, [middle, 0.2, 0.0, 0.0], STEERING, 0.02, "steering")

    # the share must rise from rail to rail, or a PLL that drives VCTRL past the
    # sweep would find the tuning turned back
    wide = np.linspace(-2.5, 5.0, 751)
    if fitted["s_w"] <= 0 or np.any(np.diff(share(wide, *fitted.values())) < 0):
        raise FitFailed(f"steering: the fitted share falls somewhere in -2.5 to 5 V ({fitted})")
    return fitted, worst


def fit_follower(sweep):
    """A floor, a slope and a soft knee through the follower current; 2% of its top at worst."""
    def current(vctrl, *values):
        return follower(vctrl, dict(zip(FOLLOWER, values)))
    top = float(np.max(sweep.follower))
    start = [float(sweep.follower[0]), 0.2 * top, top, 0.6 * float(sweep.vctrl[-1]), 0.1]
    return _fit(current, sweep.vctrl, sweep.follower, start, FOLLOWER, 0.02 * top, "follower")


def fit_core(levels, freqs, params):
    """Least squares of the core's frequencies on the fitted share and follower current."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.size < len(CORE) + 2 or levels.size != freqs.size:
        raise FitFailed(f"core: {levels.size} levels and {freqs.size} frequencies")
    reference = float(follower(np.array([0.0]), params)[0])
    terms = core_terms(steering(levels, params), follower(levels, params), reference)
    values, *_ = np.linalg.lstsq(terms, freqs, rcond=None)
    fitted = dict(zip(CORE[:5], (float(value) for value in values)))
    fitted["f_iref"] = reference
    residual = float(np.max(np.abs(terms @ values / freqs - 1.0)))
    return fitted, residual


def fit_output(levels, dc, ac):
    """Line through the driver's mean current and parabola through its fundamental."""
    levels = np.asarray(levels, dtype=float)
    d1, d0 = np.polyfit(levels, dc, 1)
    a2, a1, a0 = np.polyfit(levels, ac, 2)
    return dict(o_d0=float(d0), o_d1=float(d1), o_a0=float(a0), o_a1=float(a1), o_a2=float(a2))


def fit_supply(levels, current):
    p_1, p_0 = np.polyfit(np.asarray(levels, dtype=float), current, 1)
    return dict(p_0=float(p_0), p_1=float(p_1))


# ------------------------------------------------------------------ readings
def step_frequencies(time, outp, outn, ends, window):
    """Frequency of the differential output over the last `window` seconds before each end."""
    diff = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    return np.array([measure.frequency(time, diff, start=end - window, stop=end) for end in ends])


def output_currents(time, outp, outn, freq, start, stop, load_ohm, term_ohm, vdd):
    """Mean and fundamental current of one driver output, from its voltage across the loads."""
    parallel = load_ohm * term_ohm / (load_ohm + term_ohm)
    currents = []
    for volts in (outp, outn):
        keep = (time >= start) & (time <= stop)
        mean = measure.mean_over(time[keep], volts[keep])
        peak = abs(measure.fundamental(time, volts, freq, start, stop))
        currents.append(((vdd - mean) / parallel, peak / parallel))
    dc = 0.5 * (currents[0][0] + currents[1][0])
    ac = 0.5 * (currents[0][1] + currents[1][1])
    return dc, ac


def largest_error_pct(model, circuit):
    model = np.asarray(model, dtype=float)
    circuit = np.asarray(circuit, dtype=float)
    if model.shape != circuit.shape or model.size == 0:
        raise measure.BadInput("model and circuit readings differ in count")
    return float(np.max(np.abs(model / circuit - 1.0)) * 100.0)


def gain_at(vctrl, freqs, target):
    """Tuning gain in Hz/V where a monotonic sweep crosses target, from its neighbours."""
    vctrl = np.asarray(vctrl, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    above = np.nonzero(freqs >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.BadInput(f"the sweep does not cross {target / 1e9:.3g} GHz")
    index = above[0]
    return float((freqs[index] - freqs[index - 1]) / (vctrl[index] - vctrl[index - 1])), \
        float(np.interp(target, freqs[index - 1:index + 1], vctrl[index - 1:index + 1]))


def instance_parameters(params):
    """The model's instance line; a parameter that is not finite stops the bench."""
    bad = [name for name, value in params.items() if not math.isfinite(value)]
    if bad:
        raise FitFailed(f"parameters not finite: {', '.join(bad)}")
    return " ".join(f"{name}={value:.6g}" for name, value in params.items())
