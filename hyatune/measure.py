# ------------------------------------------------------------------------------
# measure.py
# Waveform, loop and phase-noise measurements for Hyatune
# ------------------------------------------------------------------------------

import collections
import math

import numpy as np


class NoOscillation(RuntimeError):
    """The waveform holds no steady oscillation to measure."""


class BadInput(ValueError):
    """A waveform or sweep that can't be measured: missing, short or garbled."""


Crossing = collections.namedtuple("Crossing", "freq gain")
Isf = collections.namedtuple("Isf", "gamma rms dc")
WhiteSource = collections.namedtuple("WhiteSource", "name gamma_rms current_psd q_max")
FmSource = collections.namedtuple("FmSource", "name sensitivity density")
PhaseNoise = collections.namedtuple("PhaseNoise", "total parts")

MIN_CYCLES        = 4
HYSTERESIS        = 0.1     # of the half swing, for counting rising crossings
POINTS_PER_PERIOD = 256     # samples in each envelope window
ENVELOPE_STEP     = 0.25    # envelope windows advance a quarter period
HARMONICS         = 5       # harmonics fitted beside the slope of each window


# ------------------------------------------------------------------ helpers
def _window(time, value, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise BadInput("time and value must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BadInput("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise BadInput("time must rise strictly")
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 3:
        raise BadInput("measurement window holds fewer than three points")
    return time[keep], value[keep]


def _positive(name, number):
    if not (np.isfinite(number) and number > 0):
        raise BadInput(f"{name} must be positive and finite, not {number!r}")
    return float(number)


def rising_crossings(time, value, level=None, hysteresis=0.0):
    """Times where value rises through level (mid-swing by default), interpolated.

    A crossing counts only once the value has been below level less hysteresis since
    the last one, so noise on an edge can't count it twice.
    """
    if level is None:
        level = 0.5 * (np.max(value) + np.min(value))
    shifted = value - level
    index = np.where((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]

    # first candidate after each arming dip
    dips = np.where(shifted < -hysteresis, np.arange(shifted.size), -1)
    armed_by = np.maximum.accumulate(dips)[index]
    first = np.r_[True, armed_by[1:] != armed_by[:-1]] & (armed_by >= 0)
    index = index[first]

    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_over(time, value):
    """Time average of a waveform over its own span, by the trapezoid rule."""
    time, value = _window(time, value)
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


# ------------------------------------------------------------------ oscillation
def frequency(time, value, start=None, stop=None, min_swing=10e-3):
    """Mean frequency over whole periods between rising crossings of the window."""
    time, value = _window(time, value, start, stop)
    swing = float(np.ptp(value))
    if swing < min_swing:
        raise NoOscillation(f"swing {swing * 1e3:.3g} mV is below {min_swing * 1e3:.3g} mV")
    edges = rising_crossings(time, value, hysteresis=HYSTERESIS * 0.5 * swing)
    if edges.size < MIN_CYCLES + 1:
        raise NoOscillation(f"only {edges.size} rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def amplitude(time, value, start=None, stop=None):
    """Half the peak-to-peak value in the window."""
    time, value = _window(time, value, start, stop)
    return 0.5 * float(np.ptp(value))


def _whole_periods(time, value, freq, start, stop):
    # the last whole periods of the window, and each sample's trapezoid weight
    time, value = _window(time, value, start, stop)
    freq = _positive("frequency", freq)
    periods = math.floor((time[-1] - time[0]) * freq + 1e-6)
    if periods < 1:
        raise BadInput(f"window of {time[-1] - time[0]:.4g} s holds less than one period")
    begin = max(time[-1] - periods / freq, time[0])
    inside = time > begin
    edge = np.interp(begin, time, value)
    time, value = np.r_[begin, time[inside]], np.r_[edge, value[inside]]
    steps = np.diff(time)
    weights = 0.5 * (np.r_[steps, 0.0] + np.r_[0.0, steps])
    return time, value, weights


def fundamental(time, value, freq, start=None, stop=None):
    """Complex amplitude V1 at freq over the last whole periods of the window.

    The waveform is read as Re(V1 exp(j 2 pi freq t)) on its own time axis, so the
    phase refers to t = 0 and A sin(2 pi freq t) gives V1 = -jA. The offset drops out.
    Pass the measured frequency, because an error of 1% over 34 periods loses 17%.
    """
    time, value, weights = _whole_periods(time, value, freq, start, stop)

    # Fit offset, cosine and sine to the raw samples, weighted by the time each
    # stands for. Resampling would bend a sampled sine and lose 0.1% of it.
    angle = 2 * np.pi * freq * time
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    root = np.sqrt(weights)[:, None]
    terms = np.linalg.lstsq(basis * root, value * root[:, 0], rcond=None)[0]
    return complex(terms[1], -terms[2])


def power_dbm(time, volts, freq, load_ohm=50.0, start=None, stop=None):
    """Fundamental power into a resistor, |V1|^2 / 2R, in dBm; minus infinity for none."""
    load_ohm = _positive("load", load_ohm)
    peak = abs(fundamental(time, volts, freq, start, stop))
    if peak == 0.0:
        return -math.inf
    return 10.0 * math.log10(peak ** 2 / (2.0 * load_ohm) / 1e-3)


def weakest_power_dbm(time, outputs, freq, load_ohm=50.0, start=None, stop=None):
    """Lowest fundamental power, in dBm, among several outputs into equal loads."""
    if len(outputs) == 0:
        raise BadInput("no outputs given")
    return min(power_dbm(time, volts, freq, load_ohm, start, stop) for volts in outputs)


def phase_difference(time, a, b, freq, start=None, stop=None, min_swing=10e-3):
    """Phase of b's fundamental relative to a's, in degrees in [0, 360).

    A positive angle means b leads a: a = cos(wt) with b = cos(wt + theta) reads theta,
    and b delayed by a tenth of a period reads 324. Swapping a and b gives 360 less the
    angle, and complementary outputs read 180.
    """
    first = fundamental(time, a, freq, start, stop)
    second = fundamental(time, b, freq, start, stop)
    for name, phasor in (("a", first), ("b", second)):
        if abs(phasor) < 0.5 * min_swing:
            raise NoOscillation(f"{name} has a fundamental of {abs(phasor) * 1e3:.3g} mV")
    angle = math.degrees(np.angle(second / first)) % 360.0
    return 0.0 if angle >= 360.0 else angle


# ------------------------------------------------------------------ sweeps
def neighbour_steps(values):
    """Change from each point of a sweep to the next, in sweep order."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise BadInput("a sweep needs two points or more")
    if not np.all(np.isfinite(values)):
        raise BadInput("sweep holds a non-finite value")
    return np.diff(values)


def cycle_frequencies(time, value, start=None, stop=None, min_swing=10e-3):
    """Frequency of every whole period in the window, at the middle of that period.

    Periods run between neighbouring rising crossings of the mid-swing level of the
    whole window, so the swing must stay steady enough to cross that level every cycle.
    """
    time, value = _window(time, value, start, stop)
    swing = float(np.ptp(value))
    if swing < min_swing:
        raise NoOscillation(f"swing {swing * 1e3:.3g} mV is below {min_swing * 1e3:.3g} mV")
    edges = rising_crossings(time, value, hysteresis=HYSTERESIS * 0.5 * swing)
    if edges.size < 2:
        raise NoOscillation(f"only {edges.size} rising crossings in the window")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def binned_means(x, y, edges):
    """Mean of y over the points whose x lies in each bin [edges[k], edges[k+1]).

    The last bin includes its upper edge. A bin with no point is refused, because a
    gap in a sweep must never read as a small step.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size == 0:
        raise BadInput("x and y must be equal 1-D arrays")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise BadInput("bin edges must rise strictly, two or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(edges))):
        raise BadInput("x, y and edges must be finite")
    index = np.searchsorted(edges, x, side="right") - 1
    index[x == edges[-1]] = edges.size - 2
    inside = (index >= 0) & (index < edges.size - 1)
    counts = np.bincount(index[inside], minlength=edges.size - 1)
    if np.any(counts == 0):
        empty = np.where(counts == 0)[0][0]
        raise BadInput(f"no point in the bin from {edges[empty]:g} to {edges[empty + 1]:g}")
    sums = np.bincount(index[inside], weights=y[inside], minlength=edges.size - 1)
    return sums / counts


def spread(values):
    """Mean, sample standard deviation, least and greatest of a set of results."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise BadInput("a spread needs two values or more")
    if not np.all(np.isfinite(values)):
        raise BadInput("values must be finite")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values)), float(np.max(values))


# ------------------------------------------------------------------ settling
def moving_mean(time, value, width, points=64):
    """Mean over a sliding window of `width` seconds, resampled at width/points.

    Returns the end time of each window and its mean, so ripple at the oscillation
    frequency drops out when width is one period.
    """
    time, value = _window(time, value)
    width = _positive("width", width)
    if time[-1] - time[0] < width:
        raise BadInput("waveform is shorter than the averaging window")
    grid = np.arange(time[0], time[-1] + 0.5 * width / points, width / points)
    grid = grid[grid <= time[-1]]
    sampled = np.interp(grid, time, value)
    means = np.convolve(sampled, np.ones(points) / points, mode="valid")
    return grid[points - 1:], means


def settling_time(time, value, band, final=None):
    """Time from which value stays within band of final (its last sample by default).

    The time is interpolated where the value last enters the band. A value that never
    leaves the band settles at its first sample; one outside the band at its end never
    settles and gives infinity.
    """
    time, value = _window(time, value)
    band = _positive("band", band)
    final = float(value[-1]) if final is None else float(final)
    if not math.isfinite(final):
        raise BadInput("final value must be finite")
    error = np.abs(value - final)
    outside = np.where(error > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == value.size - 1:
        return math.inf
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def largest_excursion(time, value, reference=0.0):
    """Signed largest departure of value from reference, and the time it occurs."""
    time, value = _window(time, value)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), value.shape)
    if not np.all(np.isfinite(reference)):
        raise BadInput("reference must be finite")
    departure = value - reference
    index = int(np.argmax(np.abs(departure)))
    return float(departure[index]), float(time[index])


# ------------------------------------------------------------------ start-up
def envelope(time, value, freq):
    """Half the peak-to-peak swing in one-period windows a quarter period apart.

    Each window's offset and slope are fitted together with its first five harmonics and
    taken out before the peak-to-peak is read, so a supply ramp inside a window is not
    read as swing. Peak-to-peak, not the fitted fundamental, is kept because a clipped
    wave whose frequency still drifts makes the fitted harmonics beat against the window.
    Returns the window centres and the amplitudes.
    """
    time, value = _window(time, value)
    period = 1.0 / _positive("frequency", freq)
    if time[-1] - time[0] < period:
        raise BadInput("waveform is shorter than one period")

    # one fit matrix serves every window
    local = (np.arange(POINTS_PER_PERIOD) + 0.5) / POINTS_PER_PERIOD - 0.5
    columns = [np.ones_like(local), local]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(2 * np.pi * harmonic * local), np.sin(2 * np.pi * harmonic * local)]
    solve = np.linalg.pinv(np.column_stack(columns))

    count = int(math.floor((time[-1] - time[0] - period) / (ENVELOPE_STEP * period))) + 1
    centres = time[0] + 0.5 * period + np.arange(count) * ENVELOPE_STEP * period
    samples = np.interp(centres[:, None] + local[None, :] * period, time, value)
    terms = samples @ solve.T
    level = samples - terms[:, :1] - terms[:, 1:2] * local[None, :]
    return centres, 0.5 * np.ptp(level, axis=1)


def startup_time(time, value, threshold=0.9, final_window=2e-9, min_swing=10e-3):
    """Time from which the envelope stays at or above threshold times the final amplitude.

    The final amplitude is the median envelope over the last final_window of the run.
    A run with no oscillation of min_swing peak-to-peak in that window, or whose envelope
    is below the threshold at its end, returns infinity, which fails any limit.
    """
    time, value = _window(time, value)
    if not 0.0 < threshold <= 1.0:
        raise BadInput(f"threshold {threshold!r} must lie in (0, 1]")
    final_window = _positive("final window", final_window)
    if final_window >= time[-1] - time[0]:
        raise BadInput("final window is as long as the run")

    tail = time[-1] - final_window
    try:
        freq = frequency(time, value, start=tail, min_swing=min_swing)
    except NoOscillation:
        return math.inf
    centres, amplitudes = envelope(time, value, freq)
    final = float(np.median(amplitudes[centres - 0.5 / freq >= tail]))
    level = threshold * final

    # last window below the level, then the crossing after it
    below = np.where(amplitudes < level)[0]
    if below.size == 0:
        return float(time[0])
    last = below[-1]
    if last == amplitudes.size - 1:
        return math.inf
    fraction = (level - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    return float(centres[last] + fraction * (centres[last + 1] - centres[last]))


# ------------------------------------------------------------------ loop gain
def crossing_180(freq, mag, phase_deg, above=5e9):
    """First frequency above `above` where the unwrapped phase has turned 180 degrees from DC.

    The phase must be unwrapped and start well below the loop's poles, so its first value
    stands for DC. Returns None where no crossing exists.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if not (freq.shape == mag.shape == phase.shape) or freq.ndim != 1 or freq.size < 3:
        raise BadInput("frequency, magnitude and phase must be equal arrays of three points or more")
    if np.any(np.diff(freq) <= 0) or not (np.all(np.isfinite(phase)) and np.all(np.isfinite(mag))):
        raise BadInput("frequency must rise, and magnitude and phase must be finite")
    if np.any(np.abs(np.diff(phase)) > 180):
        raise BadInput("phase is wrapped: unwrap it before searching for the crossing")
    turned = phase - phase[0]
    beyond = np.abs(turned) >= 180.0
    index = np.where(~beyond[:-1] & beyond[1:] & (freq[1:] > above))[0]
    if index.size == 0:
        return None
    i = index[0]

    # the crossing's own direction, not the end of the sweep, sets the target
    target = math.copysign(180.0, turned[i + 1])
    fraction = (target - turned[i]) / (turned[i + 1] - turned[i])
    log_f = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
    gain = mag[i] + fraction * (mag[i + 1] - mag[i])
    return Crossing(float(np.exp(log_f)), float(gain))


# ------------------------------------------------------------------ impulse sensitivity
def phase_shift(reference, perturbed, after=None):
    """Excess phase in radians of a perturbed run against its reference run.

    Both are rising-crossing times. Each reference crossing after `after` is paired with
    the nearest perturbed one, and the mean time difference is turned into phase at the
    reference frequency. A later perturbed crossing is a delay, so the phase is negative.
    """
    reference = np.asarray(reference, dtype=float)
    perturbed = np.asarray(perturbed, dtype=float)
    for name, edges in (("reference", reference), ("perturbed", perturbed)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
            raise BadInput(f"{name} crossings must be a 1-D array of two finite times or more")
        if np.any(np.diff(edges) <= 0):
            raise BadInput(f"{name} crossings must rise strictly")
    period = (reference[-1] - reference[0]) / (reference.size - 1)

    chosen = reference if after is None else reference[reference > after]
    if chosen.size == 0:
        raise BadInput(f"no reference crossing after {after!r} s")
    right = np.clip(np.searchsorted(perturbed, chosen), 1, perturbed.size - 1)
    left = right - 1
    nearest = np.where(np.abs(perturbed[left] - chosen) <= np.abs(perturbed[right] - chosen),
                       perturbed[left], perturbed[right])
    delay = nearest - chosen
    if np.max(np.abs(delay)) >= 0.25 * period:
        raise BadInput("crossings moved by a quarter period or more, so pairing them is ambiguous")
    return float(-2.0 * np.pi * np.mean(delay) / period)


def isf_from_injection(phases, phase_shifts, charge, q_max):
    """Impulse-sensitivity samples from injections of one charge at several phases.

    A charge dq at oscillator phase phi (radians) moves the phase by
    Gamma(phi) dq / q_max (radians), so Gamma = shift q_max / dq. Returns the samples
    in the order given, with rms and dc (the mean, half of Fourier c0) over one cycle.
    Unequal phase steps are weighted by the periodic trapezoid rule.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(phase_shifts, dtype=float)
    if phases.ndim != 1 or phases.shape != shifts.shape or phases.size < 4:
        raise BadInput("phases and shifts must be equal 1-D arrays of four points or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise BadInput("phases and shifts must be finite")
    if np.any(phases < 0) or np.any(phases >= 2 * np.pi):
        raise BadInput("phases must lie in [0, 2 pi) radians")
    if not (np.isfinite(charge) and charge != 0):
        raise BadInput(f"charge must be finite and non-zero, not {charge!r}")
    q_max = _positive("q_max", q_max)
    gamma = shifts * q_max / charge

    # periodic trapezoid weights
    order = np.argsort(phases)
    ordered = phases[order]
    if np.any(np.diff(ordered) == 0):
        raise BadInput("phases must be distinct")
    gaps = np.diff(np.r_[ordered, ordered[0] + 2 * np.pi])
    weights = np.empty_like(phases)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1)) / (2 * np.pi)

    rms = math.sqrt(float(np.sum(weights * gamma ** 2)))
    dc = float(np.sum(weights * gamma))
    return Isf(gamma, rms, dc)


# ------------------------------------------------------------------ phase noise
def _contribution(source, offset):
    if isinstance(source, WhiteSource):
        q_max = _positive(f"{source.name} q_max", source.q_max)
        if not (source.gamma_rms >= 0 and source.current_psd >= 0):
            raise BadInput(f"{source.name}: gamma_rms and current_psd must not be negative")
        omega = 2 * np.pi * offset
        return source.gamma_rms ** 2 * source.current_psd / (2 * q_max ** 2 * omega ** 2)
    if isinstance(source, FmSource):
        if not (np.isfinite(source.sensitivity) and source.density >= 0):
            raise BadInput(f"{source.name}: sensitivity must be finite, density not negative")
        return (source.sensitivity * source.density) ** 2 / (2 * offset ** 2)
    raise BadInput(f"unknown noise source {source!r}")


def _dbc(ratio):
    return 10.0 * math.log10(ratio) if ratio > 0 else -math.inf


def phase_noise(contributions, offset):
    """Single-sideband phase noise L(offset) in dBc/Hz from uncorrelated sources.

    A WhiteSource acts through the ISF in the 1/f^2 region,
    Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi offset)^2), with current_psd in A^2/Hz and
    q_max in C. An FmSource modulates frequency, (K s_n)^2 / (2 offset^2), with K in Hz
    per unit and s_n in units per rtHz at the offset. Returns the total and a dict of
    each source's part, all in dBc/Hz.
    """
    offset = _positive("offset", offset)
    if len(contributions) == 0:
        raise BadInput("no noise sources given")
    parts = {}
    total = 0.0
    for source in contributions:
        if getattr(source, "name", None) in parts:
            raise BadInput(f"noise source {source.name!r} is given twice")
        ratio = _contribution(source, offset)
        if not np.isfinite(ratio):
            raise BadInput(f"noise source {source.name!r} gives a non-finite density")
        parts[source.name] = _dbc(ratio)
        total += ratio
    return PhaseNoise(_dbc(total), parts)
