# ------------------------------------------------------------------------------
# pnoise.py
# Decks, runs and injection timing for the phase-noise bench
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# ngspice lines that make a run worthless
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|"
                     r"Timestep too small|singular matrix|no such vector|Unable to open|"
                     r"^Too (few|many) parameters|could not find a valid modelname|unknown subckt", re.M)


class SimulationFailed(RuntimeError):
    """An ngspice run ended in an error or left an output missing."""


class MeasurementFailed(RuntimeError):
    """A run completed but the figure it was for could not be read from it."""


# ------------------------------------------------------------------ corner
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @property
    def kelvin(self):
        return self.temp + 273.15


def corner_from_environment():
    """The corner that signoff passes to a command bench, from SIGNOFF_* variables."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"not run by signoff: {', '.join(missing)} unset")
    corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                    *(pathlib.Path(os.environ[name]).resolve() for name in
                      ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationFailed(f"{path} is missing")
    return corner


# ------------------------------------------------------------------ decks
def circuit(corner, title, vctrl, imbalance, control="{vctrl}"):
    """The whole oscillator at one control voltage, with its bench loads and the stepped imbalance.

    imbalance maps each pair-input net of the parent to the bench current (A) that moves it by
    1 mV at the operating point; the currents are stepped on at t = 0. control is the value of
    the source behind the 1 kOhm, a PWL for a stepped run.
    """
    steps = "".join(f"iimb{index} 0 xdut.{net} pwl(0 0 10p {current:.6g})\n"
                    for index, (net, current) in enumerate(sorted(imbalance.items())))
    return f"""* {title}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{ROOT / 'cells' / 'hyatune.sp'}"
.options method=gear reltol=1e-4
.param vctrl={vctrl:.6f}

* supply, control and bias
vcc    vcc    0      {{vdd}}
vctl   vsource 0     {control}
rctl   vsource vctrl 1k
bibias 0      ibias  i = 100u*(temper+273.15)/300.15

* oscillator and its pads
xdut   vcc 0 vctrl ibias outp outn hyatune
rop    outp   vcc    50
ron    outn   vcc    50
cop    outp   0      20f
con    outn   0      20f

* imbalance, 1 mV at each pair input, stepped on at t = 0
{steps}"""


def control(*lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


# ------------------------------------------------------------------ runs
def run(deck, folder, outputs=()):
    """Run one deck in batch mode in its own folder; return the log, or raise on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"ngspice timed out in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice exited with {done.returncode} in {folder}")
    if match := FAILURE.search(log):
        raise SimulationFailed(f"ngspice reported '{match.group(0).strip()}' in {folder}/run.log")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise SimulationFailed(f"{folder / name} was not written")
    return log


def printed(log, names):
    """Values of 'name = number' lines that a deck printed; every name must be there and finite."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        try:
            values[name] = float(found[name.lower()])
        except (KeyError, ValueError):
            raise MeasurementFailed(f"the deck printed no number for {name}") from None
        if not math.isfinite(values[name]):
            raise MeasurementFailed(f"{name} is not finite")
    return values


def table(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().strip().split("\n")
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise MeasurementFailed(f"{path} can't be read: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise MeasurementFailed(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns}")
    return data.T


# ------------------------------------------------------------------ netlists
@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: tuple = ()


def subcircuit(text, name):
    """Ports and instances of one .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$([\s\S]*?)^\.ends", text)
    if not match:
        raise MeasurementFailed(f"the netlist holds no subcircuit {name}")
    ports = tuple(word.lower() for word in match.group(1).split() if "=" not in word)
    instances = []
    for line in match.group(2).split("\n"):
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        if not line or line[0] not in "xX":
            continue
        words = [word.lower() for word in line.split() if "=" not in word]
        params = tuple(word for word in line.split() if "=" in word)
        instances.append(Instance(words[0], tuple(words[1:-1]), words[-1], params))
    return ports, instances


def elements(text, name):
    """Element lines of one .subckt other than instances: (name, nodes, value) of R, C and the rest."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$([\s\S]*?)^\.ends", text)
    if not match:
        raise MeasurementFailed(f"the netlist holds no subcircuit {name}")
    found = []
    for line in match.group(2).split("\n"):
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        if not line or line[0] in "xX*.":
            continue
        words = line.lower().split()
        found.append((words[0], tuple(words[1:3]), " ".join(words[3:])))
    return found


# ------------------------------------------------------------------ core noise groups
# nets of each side of the core: pair inputs, follower outputs, collectors, cascode collectors
CORE_SIDES = {"p": ("inpa", "inpb", "fap", "fbp", "colp", "ccp"),
              "n": ("inna", "innb", "fan", "fbn", "coln", "ccn")}
FLOATING_OHM = 1e12


def _ohms(value):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.match(r"^([-+0-9.eE]+)(meg|[tgkmunpf])?", value.split()[0] if value else "")
    if not match:
        return None
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        return None


def core_groups(instances, others=()):
    """Every noise device of the core in one group by its terminal nets, each side apart.

    Groups: pair_a, pair_b, cascode, follower_fast, follower_slow, load, base_fast, base_slow,
    each {"p": [...], "n": [...]}. A device that fits no group, or fits two, stops the bench, as
    do unequal sides. Capacitors are silent; a resistor is passed over only when it ties a net
    that no device touches (floating metal) through FLOATING_OHM or more.
    """
    npn = [one for one in instances if one.model == "npn13g2"]
    rppd = [one for one in instances if one.model == "rppd"]
    groups = {}
    for side, (in_a, in_b, out_a, out_b, collector, cascode) in CORE_SIDES.items():
        def pick(role, devices, test):
            groups.setdefault(role, {})[side] = [one for one in devices if test(one.nodes)]

        pick("pair_a", npn, lambda n: n[1] == in_a and n[2] == "itaila")
        pick("pair_b", npn, lambda n: n[1] == in_b and n[2] == "itailb")
        pick("cascode", npn, lambda n: n[0] == cascode and n[1] == "vcas")
        pick("follower_fast", npn, lambda n: n[0] == "vcc" and n[2] == out_a)
        pick("follower_slow", npn, lambda n: n[0] == "vcc" and n[2] == out_b)
        for role, path in (("base_fast", "follower_fast"), ("base_slow", "follower_slow")):
            bases = {one.nodes[1] for one in groups[path][side]}
            if len(bases) != 1:
                raise MeasurementFailed(f"the {path} devices on side {side} have {len(bases)} base nets, not one")
            base = bases.pop()
            pick(role, rppd, lambda n, base=base: set(n[:2]) == {collector, base})
        pick("load", rppd, lambda n: set(n[:2]) == {"vcc", collector})

    placed = {}
    for role, sides in groups.items():
        for side, devices in sides.items():
            for one in devices:
                if one.name in placed:
                    raise MeasurementFailed(f"core device {one.name} fits both {placed[one.name]} and {role}")
                placed[one.name] = f"{role} {side}"
    left = [one for one in instances if one.name not in placed]
    if left:
        listed = ", ".join(f"{one.name} ({one.model} on {' '.join(one.nodes)})" for one in left[:4])
        raise MeasurementFailed(f"{len(left)} core noise devices fit no group: {listed}")
    for role, sides in groups.items():
        shapes = {side: sorted(one.params for one in devices) for side, devices in sides.items()}
        if not shapes["p"]:
            raise MeasurementFailed(f"no {role} device found in the core")
        if shapes["p"] != shapes["n"]:
            raise MeasurementFailed(f"the {role} devices differ between the sides: "
                                    f"{len(shapes['p'])} and {len(shapes['n'])}")

    touched = {node for one in instances for node in one.nodes}
    for name, nodes, value in others:
        if name[0] == "c":
            continue
        ohms = _ohms(value) if name[0] == "r" else None
        if ohms is None or ohms < FLOATING_OHM or all(node in touched for node in nodes if node not in ("0", "gnd")):
            raise MeasurementFailed(f"core element {name} on {' '.join(nodes)} ({value}) fits no noise group")
    return groups


# ------------------------------------------------------------------ injection timing
# crossings dropped around each injection, in periods before and after its start
GUARD_BEFORE = 0.05
GUARD_AFTER  = 0.2


def crossings(time, value):
    """Zero crossings by a cubic through the four samples around each, and whether each rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = np.sign(value)
    index = np.where(sign[:-1] * sign[1:] < 0)[0]
    index = index[(index >= 1) & (index < time.size - 2)]
    found = np.empty(index.size)
    for n, i in enumerate(index):
        offset = time[i - 1:i + 3] - time[i]
        roots = np.roots(np.polyfit(offset, value[i - 1:i + 3], 3))
        roots = roots[np.abs(roots.imag) < 1e-30].real
        roots = roots[(roots >= 0) & (roots <= offset[2])]
        if roots.size == 1:
            found[n] = time[i] + roots[0]
        else:
            found[n] = time[i] - value[i] * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
    return found, value[index + 1] > value[index]


def pair_crossings(ref_times, ref_rising, inj_times, inj_rising, period):
    """Indices of each reference crossing and of the injected crossing in the same direction
    nearest to it, within half a period; reference crossings outside the injected run are left out."""
    inside = (ref_times > inj_times[0] - 0.25 * period) & (ref_times < inj_times[-1] + 0.25 * period)
    ref_found, inj_found = [], []
    for direction in (True, False):
        ref_index = np.where(inside & (ref_rising == direction))[0]
        inj_index = np.where(inj_rising == direction)[0]
        if ref_index.size == 0 or inj_index.size == 0:
            continue
        candidates = inj_times[inj_index]
        after = np.clip(np.searchsorted(candidates, ref_times[ref_index]), 0, candidates.size - 1)
        before = np.clip(after - 1, 0, candidates.size - 1)
        nearer = np.abs(candidates[before] - ref_times[ref_index]) <= np.abs(candidates[after] - ref_times[ref_index])
        choice = np.where(nearer, before, after)
        close = np.abs(candidates[choice] - ref_times[ref_index]) < 0.5 * period
        ref_found.append(ref_index[close])
        inj_found.append(inj_index[choice[close]])
    if not ref_found:
        return np.array([], dtype=int), np.array([], dtype=int), int(inside.sum())
    ref_found, inj_found = np.concatenate(ref_found), np.concatenate(inj_found)
    order = np.argsort(ref_found)
    return ref_found[order], inj_found[order], int(inside.sum())


def excess_phase(reference, injected, starts, period):
    """Crossing times of the reference, the excess phase of the injected run at each (rad), and
    the injected run's rising crossings.

    Each crossing of the reference is paired with the injected run's crossing in the same
    direction nearest to it.
    """
    ref_times, ref_rising = crossings(*reference)
    inj_times, inj_rising = crossings(*injected)

    # A kick that lands on a slow zero crossing can turn the waveform back across zero and
    # add two crossings, so crossings close after each injection are dropped from both runs.
    # The levels are read well before each injection anyway.
    def clear(times, rising):
        begin = np.asarray(starts, dtype=float)[:, None]
        near = (times[None, :] > begin - GUARD_BEFORE * period) & (times[None, :] < begin + GUARD_AFTER * period)
        keep = ~near.any(axis=0)
        return times[keep], rising[keep]

    ref_times, ref_rising = clear(ref_times, ref_rising)
    inj_times, inj_rising = clear(inj_times, inj_rising)
    if ref_times.size < 10 or inj_times.size < 10:
        raise MeasurementFailed("too few crossings to pair the injected run with the reference")
    ref_index, inj_index, wanted = pair_crossings(ref_times, ref_rising, inj_times, inj_rising, period)
    if ref_index.size < 10 or ref_index.size < 0.98 * wanted or np.unique(inj_index).size != inj_index.size:
        raise MeasurementFailed("crossings of the injected run do not pair with the reference")
    delay = inj_times[inj_index] - ref_times[ref_index]
    if np.max(np.abs(delay)) > 0.25 * period:
        raise MeasurementFailed("the injections moved the phase by more than a quarter cycle")
    return ref_times[ref_index], -2 * np.pi * delay / period, inj_times[inj_rising]


def window_levels(times, excess, ends, period, cycles):
    """Mean excess phase over the last whole cycles before each end, from both crossing directions."""
    levels = []
    for end in ends:
        window = (times > end - cycles * period) & (times < end - 0.25 * period)
        if window.sum() < 2 * cycles - 1:
            raise MeasurementFailed("too few crossings between injections")
        levels.append(np.mean(excess[window]))
    return np.array(levels)


def injection_steps(reference, injected, centres, starts, stop, period, window_cycles):
    """Phase of each injection and the settled phase step that it caused, both in rad.

    The excess phase is averaged over the last cycles before each injection and before the
    end, so every step is the difference of two settled levels. Phase zero is a rising
    crossing of the injected run.
    """
    times, excess, rising = excess_phase(reference, injected, starts, period)
    levels = window_levels(times, excess, np.append(starts, stop), period, window_cycles)
    phases = []
    for centre in centres:
        before = rising[rising < centre]
        if before.size == 0:
            raise MeasurementFailed("an injection came before the first rising crossing")
        phases.append(2 * np.pi * (((centre - before[-1]) / period) % 1.0))
    return np.array(phases), np.diff(levels)


def settling(reference, injected, starts, stop, period, window_cycles):
    """How far each step still moves inside its window, in rad: the level of the last cycle
    alone less the level of the whole window, after each injection.

    A phase that still relaxes when the next injection comes biases the step by about this
    much, so against the rms step it measures the spacing's error.
    """
    times, excess, _ = excess_phase(reference, injected, starts, period)
    ends = np.append(starts, stop)[1:]
    return (window_levels(times, excess, ends, period, 1) -
            window_levels(times, excess, ends, period, window_cycles))


def lagging(reference, injected, starts, stop, period, window_cycles, delays):
    """For each delay, how far the level of the window that ends that long after each injection
    lies from the settled level before the next injection, in rad.

    delays maps a name to a time after the injections' starts; each must end before the next.
    """
    times, excess, _ = excess_phase(reference, injected, starts, period)
    starts = np.asarray(starts, dtype=float)
    settled = window_levels(times, excess, np.append(starts, stop)[1:], period, window_cycles)
    return {name: window_levels(times, excess, starts + delay, period, window_cycles) - settled
            for name, delay in delays.items()}


def mean_phase(phases):
    """Mean of equal arrays of phases (rad), element by element, taken round the circle, in [0, 2 pi)."""
    phases = np.asarray(phases, dtype=float)
    mean = np.mod(np.angle(np.mean(np.exp(1j * phases), axis=0)), 2 * np.pi)
    return np.where(mean < 2 * np.pi, mean, 0.0)


def on_grid(phases, values, grid):
    """Samples around one cycle, interpolated at other phases, or on an even grid of that many points.

    A periodic cubic spline is used, because linear interpolation between 12 samples cuts the
    peaks of an ISF by some percent.
    """
    if np.isscalar(grid):
        grid = np.linspace(0, 2 * np.pi, int(grid), endpoint=False)
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if phases.size < 4 or np.any(np.diff(phases) <= 0):
        raise MeasurementFailed("an ISF needs four or more distinct phases")
    spline = CubicSpline(np.append(phases, phases[0] + 2 * np.pi), np.append(values, values[0]),
                         bc_type="periodic")
    return spline((np.asarray(grid, dtype=float) - phases[0]) % (2 * np.pi) + phases[0])


def harmonic_rms(values):
    """rms of each harmonic 1, 2, ... of a periodic function given on an even grid."""
    coefficients = np.fft.rfft(values) / len(values)
    return np.sqrt(2) * np.abs(coefficients[1:])


def periodic_mean(reference, time, value, start, stop, grid):
    """A waveform averaged over the whole cycles of [start, stop] of a reference run, on a phase grid.

    Phase zero is a rising zero crossing of the reference's differential voltage, as for the
    injections, and each cycle is stretched to 2 pi between its own rising crossings.
    """
    times, rising = crossings(*reference)
    edges = times[rising & (times >= start) & (times <= stop)]
    if edges.size < 3:
        raise MeasurementFailed("fewer than two whole cycles to average a waveform over")
    phases = np.linspace(0.0, 1.0, int(grid), endpoint=False)
    cycles = [np.interp(begin + phases * (end - begin), time, value) for begin, end in zip(edges[:-1], edges[1:])]
    return np.mean(cycles, axis=0)


def weighted_isf(isf, current):
    """The ISF of a shot-noise source whose density follows its current over the cycle, and the mean current.

    Shot noise 2q i(phi) through an ISF Gamma(phi) acts like white noise of density 2q I through
    Gamma(phi) sqrt(i(phi) / I), with I the mean current. Both arrays are on one even phase grid.
    """
    isf = np.asarray(isf, dtype=float)
    current = np.asarray(current, dtype=float)
    if isf.ndim != 1 or isf.shape != current.shape or isf.size < 4:
        raise MeasurementFailed("the ISF and the current must be equal arrays on one phase grid")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(current))):
        raise MeasurementFailed("the ISF or the current holds a non-finite value")
    mean = float(np.mean(current))
    if not mean > 0 or np.min(current) < -0.01 * mean:
        raise MeasurementFailed("the current over the cycle is not a positive current")
    return isf * np.sqrt(np.clip(current, 0.0, None) / mean), mean

