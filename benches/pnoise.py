#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pnoise.py
# Phase noise at 1 MHz offset, oscillator trimmed to 17 GHz
# ------------------------------------------------------------------------------

import math
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hyatune import measure, pnoise  # noqa: E402
from hyatune.pnoise import BOLTZMANN, CHARGE  # noqa: E402

TARGET_HZ       = 17e9
OFFSET_HZ       = 1e6
MAX_STEP        = "1p"

# ------------------------------------------------------------------ trim
VCTRL_LOW         = 0.0
VCTRL_HIGH        = 1.5
TRIM_START        = (0.6, 0.9)
TRIM_STEPS        = 6
TRIM_TOLERANCE_HZ = 5e6
TRIM_STOP         = 2.4e-9
TRIM_WINDOW       = 1.2e-9
IMBALANCE_V       = 1e-3
IMBALANCE_PROBE   = 100e-6

# ------------------------------------------------------------------ injection
SETTLE                 = 1.2e-9
PHASES                 = 12
SPACINGS               = (6, 8, 10)
SETTLE_ERROR           = 0.03
CHECK_CYCLES           = 12
CHECK_KICKS            = 2
BOTH_SIGNS             = ("fbp", "bfb")
WINDOW_CYCLES          = 3
PULSE_EDGE             = 0.2e-12
PULSE_WIDTH            = 0.4e-12
LINEARITY_LIMIT        = 0.10
SETTLED                = 0.02
REFERENCE_TOLERANCE_HZ = 20e6
GRID                   = 720
SWEEP_FROM             = 0.5
SWEEP_TO               = 1.0
HARMONICS              = 4

# nets of the bench on the ports of hyatune, in order
BENCH_NETS = ("vcc", "0", "vctrl", "ibias", "outp", "outn")

# Charge per injection, for phase steps of some milliradians up to about 20 mrad. The slow
# path's nodes turn nonlinear first. At ss_cold the slow follower base's steps grew by a
# quarter of their rms from 0.1 to 0.2 fC, mostly one way at every phase, a square term, so
# it takes 0.05 fC and is kicked both ways, as is its emitter.
INJECTIONS = {
    "colp":  1e-15,
    "bfa":   0.15e-15,
    "fap":   1e-15,
    "taila": 2e-15,
    "tailb": 2.5e-15,
    "fbp":   1.5e-15,
    "bfb":   0.05e-15,
}


def say(text):
    print(f"pnoise: {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------ topology
class Topology:
    """Nets and devices of the two-path core and the driver, found from their connections."""

    def __init__(self, netlist_text, parent_text):
        top_ports, top = pnoise.subcircuit(parent_text, "hyatune")
        core_ports, core = pnoise.subcircuit(netlist_text, "hyatune_core")
        driver_ports, driver = pnoise.subcircuit(netlist_text, "hyatune_driver")
        self.blocks = [one for one in top if one.model in ("hyatune_vi", "hyatune_bias", "hyatune_mirror")]
        if {one.model for one in self.blocks} != {"hyatune_vi", "hyatune_bias", "hyatune_mirror"}:
            raise pnoise.MeasurementFailed("hyatune lacks one of hyatune_vi, hyatune_bias, hyatune_mirror")
        self.top_ports = top_ports
        core_instance = self._one(top, "hyatune_core")
        driver_instance = self._one(top, "hyatune_driver")
        if len(core_ports) != len(core_instance.nodes):
            raise pnoise.MeasurementFailed("hyatune_core has other ports than its instance in hyatune")
        self.core_path = f"xdut.{core_instance.name}"
        self.core_nets = dict(zip(core_ports, core_instance.nodes))
        for inner, outer in (("inpa", "fap"), ("inpb", "fbp"), ("ccp", "colp")):
            if self.core_nets[inner] != self.core_nets[outer]:
                raise pnoise.MeasurementFailed(f"hyatune does not join {inner} to {outer}")

        # every core device in a group by its nets, so an extracted core needs no device names
        self.groups = pnoise.core_groups(core, pnoise.elements(netlist_text, "hyatune_core"))
        side = {role: sides["p"] for role, sides in self.groups.items()}
        self.pairs = {"a": side["pair_a"], "b": side["pair_b"]}
        self.followers = {"a": side["follower_fast"], "b": side["follower_slow"]}
        self.base_resistors = {"a": side["base_fast"], "b": side["base_slow"]}
        self.follower_base_a = self.followers["a"][0].nodes[1]
        self.follower_base_b = self.followers["b"][0].nodes[1]
        self.cascode = side["cascode"]
        self.cascode_bases = self.groups["cascode"]["p"] + self.groups["cascode"]["n"]
        self.loads = side["load"]

        self.driver_path = f"xdut.{driver_instance.name}"
        self.driver_nets = dict(zip(driver_ports, driver_instance.nodes))
        self.driver_inputs = [one for one in driver if one.model == "npn13g2" and one.nodes[1] == "inp"]
        self.driver_tail = [one for one in driver if one.model == "npn13g2" and one.nodes[1] == "bdrv"]
        if not self.driver_inputs or not self.driver_tail or "bdrv" not in driver_ports:
            raise pnoise.MeasurementFailed("no input pair or tail found in hyatune_driver")
        self.control_block = self._one(top, "hyatune_vi").name

        # p-side devices whose shot noise is weighted by their current over the cycle
        self.weighted = {"paira": self.pairs["a"], "pairb": self.pairs["b"],
                         "followera": self.followers["a"], "followerb": self.followers["b"]}
        for group, devices in self.weighted.items():
            if len({(one.nodes, one.params) for one in devices}) != 1:
                raise pnoise.MeasurementFailed(f"the {group} devices differ in nets or sizes")

    @staticmethod
    def _one(instances, model):
        found = [one for one in instances if one.model == model]
        if len(found) != 1:
            raise pnoise.MeasurementFailed(f"hyatune holds {len(found)} instances of {model}")
        return found[0]

    def node(self, net):
        """Bench name of a core net, through the parent and the bench where it is a port."""
        if net not in self.core_nets:
            return f"{self.core_path}.{net}"
        outer = self.core_nets[net]
        if outer in self.top_ports:
            return dict(zip(self.top_ports, BENCH_NETS))[outer]
        return f"xdut.{outer}"

    def transistor(self, instance, block="core"):
        path = self.core_path if block == "core" else self.driver_path
        return f"q.{path}.{instance.name}.qnpn13g2"

    def resistor(self, instance):
        return f"n.{self.core_path}.{instance.name}.nr1"

    @property
    def injected(self):
        return {"colp": self.node("colp"), "bfa": self.node(self.follower_base_a),
                "bfb": self.node(self.follower_base_b), "fap": self.node("inpa"), "fbp": self.node("inpb"),
                "taila": self.node("itaila"), "tailb": self.node("itailb")}


# ------------------------------------------------------------------ transient helpers
def oscillation(corner, name, vctrl, imbalance, extra=""):
    """Frequency of the whole circuit over the last part of a short transient."""
    deck = (pnoise.circuit(corner, name, vctrl, imbalance) + extra +
            f".save v(xdut.colp) v(xdut.coln)\n.tran 0.5p {TRIM_STOP:g} 0 {MAX_STEP}\n" +
            pnoise.control("run", "set wr_singlescale", "set wr_vecnames",
                           "let vd = v(xdut.colp) - v(xdut.coln)", "wrdata wave.txt vd"))
    folder = corner.folder / name
    pnoise.run(deck, folder, ["wave.txt"])
    time, vd = pnoise.table(folder / "wave.txt", 2)
    return measure.frequency(time, vd, start=TRIM_STOP - TRIM_WINDOW, stop=TRIM_STOP)


def imbalance_currents(corner, topology):
    """Bench currents into both pair inputs that move each by 1 mV at the operating point."""
    nets = {"fap": topology.node("inpa"), "fbp": topology.node("inpb")}
    # each operating point makes a new plot, so every value is printed at once
    lines = ["op"] + [f"let v_open_{key} = v({net})" for key, net in nets.items()]
    lines += [f"print v_open_{key}" for key in nets]
    for key, net in nets.items():
        lines += [f"alter iprobe_{key} dc = {IMBALANCE_PROBE:g}", "op", f"let v_probed_{key} = v({net})",
                  f"print v_probed_{key}", f"alter iprobe_{key} dc = 0"]
    probes = "".join(f"iprobe_{key} 0 {net} dc 0\n" for key, net in nets.items())
    deck = (pnoise.circuit(corner, "imbalance", 0.5 * (VCTRL_LOW + VCTRL_HIGH), {}) + probes +
            pnoise.control(*lines))
    log = pnoise.run(deck, corner.folder / "imbalance")
    values = pnoise.printed(log, [f"v_{kind}_{key}" for key in nets for kind in ("open", "probed")])
    currents = {}
    for key, net in nets.items():
        resistance = (values[f"v_probed_{key}"] - values[f"v_open_{key}"]) / IMBALANCE_PROBE
        if not 1.0 < resistance < 1e5:
            raise pnoise.MeasurementFailed(f"pair input resistance {resistance:.3g} Ohm at {net} is implausible")
        currents[net.removeprefix("xdut.")] = IMBALANCE_V / resistance
    return currents


# ------------------------------------------------------------------ trim
def trim(corner, imbalance):
    """Control voltage for 17 GHz by secant steps from two points inside the range.

    An end of the range is simulated only when a step reaches it, and 17 GHz beyond that end
    stops the bench, because frequency rises with control.
    """
    points = {}

    def evaluate(vctrl):
        if vctrl in points:
            return points[vctrl]
        try:
            freq = oscillation(corner, f"trim_{len(points) + 1}", vctrl, imbalance)
        except measure.NoOscillation as error:
            raise pnoise.MeasurementFailed(f"no oscillation at VCTRL {vctrl:.4f} V: {error}") from None
        points[vctrl] = freq
        say(f"trim {len(points)} at VCTRL {vctrl:.4f} V gives {freq / 1e9:.4f} GHz")
        for end, beyond in ((VCTRL_LOW, freq > TARGET_HZ), (VCTRL_HIGH, freq < TARGET_HZ)):
            if vctrl == end and beyond:
                raise pnoise.MeasurementFailed(
                    f"17 GHz is outside the control range at {corner.name}: "
                    f"{freq / 1e9:.3f} GHz at VCTRL {end} V")
        return freq

    for vctrl in TRIM_START:
        freq = evaluate(vctrl)
    for _ in range(TRIM_STEPS):
        if abs(freq - TARGET_HZ) < TRIM_TOLERANCE_HZ:
            break
        (v_a, f_a), (v_b, f_b) = sorted(points.items(), key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if (f_b - f_a) * (v_b - v_a) <= 0:
            raise pnoise.MeasurementFailed(f"frequency does not rise with control between {v_a:.4f} and {v_b:.4f} V")
        vctrl = v_a + (TARGET_HZ - f_a) * (v_b - v_a) / (f_b - f_a)
        vctrl = min(max(vctrl, VCTRL_LOW), VCTRL_HIGH)
        if vctrl in points:
            raise pnoise.MeasurementFailed(f"trim stalled at VCTRL {vctrl:.4f} V")
        freq = evaluate(vctrl)
    else:
        raise pnoise.MeasurementFailed(f"trim left {freq / 1e9:.4f} GHz after {TRIM_STEPS} steps")

    # slope from the two points nearest the target
    near = sorted(points.items(), key=lambda point: abs(point[1] - TARGET_HZ))[:2]
    kvco = (near[0][1] - near[1][1]) / (near[0][0] - near[1][0])
    return vctrl, freq, kvco


# ------------------------------------------------------------------ operating point
def operating_point(corner, topology, vctrl, imbalance):
    """Device currents, resistor values and the nets that the noise deck holds, at the trimmed point."""
    wanted = {}
    groups = [(f"pair{path}", topology.pairs[path]) for path in "ab"]
    groups += [(f"follower{path}", topology.followers[path]) for path in "ab"]
    groups += [("cascode", topology.cascode)]
    for role, instances in groups:
        for index, one in enumerate(instances):
            device = topology.transistor(one)
            wanted[f"{role}_ic_{index}"] = f"@{device}[ic]"
            wanted[f"{role}_ib_{index}"] = f"@{device}[ib]"
    for index, one in enumerate(topology.cascode_bases):
        wanted[f"vcas_ib_{index}"] = f"@{topology.transistor(one)}[ib]"
    for index, one in enumerate(topology.driver_inputs):
        wanted[f"driver_ib_{index}"] = f"@{topology.transistor(one, 'driver')}[ib]"
    for index, one in enumerate(topology.driver_tail):
        wanted[f"bdrv_ib_{index}"] = f"@{topology.transistor(one, 'driver')}[ib]"
    resistors = [("load", topology.loads)] + [(f"base{path}", topology.base_resistors[path]) for path in "ab"]
    for role, instances in resistors:
        for index, one in enumerate(instances):
            wanted[f"{role}_r_{index}"] = f"@{topology.resistor(one)}[r_dc]"
    for net in ("itaila", "itailb", "inpa", "inna", "inpb", "innb"):
        wanted[f"v_{net}"] = f"v({topology.node(net)})"

    lines = ["op"] + [f"let {name} = {expression}" for name, expression in wanted.items()]
    lines += [f"print {name}" for name in wanted]
    deck = pnoise.circuit(corner, "operating point", vctrl, imbalance) + pnoise.control(*lines)
    log = pnoise.run(deck, corner.folder / "op")
    values = pnoise.printed(log, list(wanted))

    def total(prefix):
        return sum(value for name, value in values.items() if name.startswith(prefix))

    def parallel(prefix):
        return 1.0 / sum(1.0 / value for name, value in values.items() if name.startswith(prefix))

    point = {name: total(f"{name}_") for name in
             ("paira_ic", "paira_ib", "pairb_ic", "pairb_ib", "followera_ic", "followera_ib",
              "followerb_ic", "followerb_ib", "cascode_ib", "driver_ib")}
    point |= {"vcas_load": total("vcas_ib_"), "bdrv_load": total("bdrv_ib_"), "load_r": parallel("load_r_"),
              "basea_r": parallel("basea_r_"), "baseb_r": parallel("baseb_r_")}
    point |= {f"v_{net}": values[f"v_{net}"] for net in ("itaila", "itailb", "inpa", "inna", "inpb", "innb")}
    return point


# ------------------------------------------------------------------ bias and control noise
def bias_noise(corner, topology, vctrl, freq, point, sensitivity):
    """.noise of vi, bias and mirror, their outputs held at the core's operating point.

    At 1 MHz the output is the frequency deviation itself, the sum of each tail and sink current
    times its sensitivity (Hz/A), so noise shared by the outputs (the converter, the references,
    the bias cell) adds as it does in the oscillator. The densities of the two tails and of one
    fast and one slow sink near the first harmonics feed the white part through the ISF.
    """
    rename = dict(zip(topology.top_ports, BENCH_NETS))
    blocks = "\n".join(f"{one.name} {' '.join(rename.get(node, node) for node in one.nodes)} {one.model}"
                       for one in topology.blocks)
    held = {"taila": "itaila", "tailb": "itailb", "fap": "inpa", "fan": "inna", "fbp": "inpb", "fbn": "innb"}
    weights = {"taila": sensitivity["taila"], "tailb": sensitivity["tailb"],
               "fap": sensitivity["fap"], "fan": sensitivity["fap"],
               "fbp": sensitivity["fbp"], "fbn": sensitivity["fbp"]}
    sources = "\n".join(f"v{key:<6} {topology.core_nets[port]} 0 dc {point[f'v_{port}']:.6f}"
                        for key, port in held.items())
    summing, previous = [], "0"
    for index, key in enumerate(held):
        node = "fm" if index == len(held) - 1 else f"fm{index}"
        summing.append(f"hfm{index} {node} {previous} v{key} {weights[key]:.6g}")
        previous = node
    deck = f"""* control and bias noise
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4
.param vctrl={vctrl:.6f}

* supply, control and bias
vcc    vcc     0     {{vdd}}
vctl   vsource 0     dc {{vctrl}} ac 1
rctl   vsource vctrl 1k
bibias 0       ibias i = 100u*(temper+273.15)/300.15

* blocks, as placed in hyatune
{blocks}

* outputs held at the core's operating point
{sources}
ivcas  {topology.core_nets['vcas']} 0 dc {point['vcas_load']:.6g}
ibdrv  {topology.driver_nets['bdrv']} 0 dc {point['bdrv_load']:.6g}

* frequency deviation in Hz, and each output current
{chr(10).join(summing)}
"""
    outputs = ("taila", "tailb", "fap", "fbp")
    deck += "".join(f"hn{key} n{key} 0 v{key} 1\n" for key in outputs)
    harmonics = [f"{output}_{n + 1}" for output in outputs for n in range(HARMONICS)]
    lines = ["op"] + [f"let {key}_ma = -i(v{key}) * 1e3" for key in outputs]
    lines.append("print " + " ".join(f"{key}_ma" for key in outputs))
    # each noise run over several frequencies leaves a spectral plot and an integrated one
    for index, output in enumerate(outputs):
        lines.append(f"noise v(n{output}) vctl lin {HARMONICS} {freq:.6g} {HARMONICS * freq:.6g}")
        lines += [f"let {output}_{n + 1} = noise{2 * index + 1}.onoise_spectrum[{n}]" for n in range(HARMONICS)]
        lines += [f"print {name}" for name in harmonics if name.startswith(output + "_")]
    lines += ["noise v(fm) vctl dec 1 1e6 1e6 1", "print all"]
    deck += pnoise.control(*lines)
    log = pnoise.run(deck, corner.folder / "noise")
    values = pnoise.printed(log, [f"{key}_ma" for key in outputs] + harmonics)
    say("noise deck sinks " + ", ".join(f"{values[f'{key}_ma']:.3f} mA at {key}" for key in outputs))

    # device totals, without their own mechanisms
    spectra = {}
    for line in log.split("\n"):
        name, _, number = line.partition(" = ")
        if name.startswith("onoise_") and number.strip():
            spectra[name[len("onoise_"):].strip()] = float(number)
    total = spectra.pop("spectrum", None)
    devices = [name for name in spectra if " " not in name]
    devices = [name for name in devices if not any(name.startswith(other + "_") for other in devices if other != name)]
    if total is None or not devices:
        raise pnoise.MeasurementFailed("the noise deck listed no device contributions")
    if not all(math.isfinite(value) and value >= 0 for value in spectra.values()):
        raise pnoise.MeasurementFailed("a device in the noise deck gave a negative or non-finite density")
    listed = math.sqrt(sum(spectra[name] ** 2 for name in devices))
    if abs(listed - total) > 0.01 * total:
        raise pnoise.MeasurementFailed(f"device contributions sum to {listed:.4g}, the total is {total:.4g}")

    groups = {"ctrl": 0.0, "source": 0.0, "bias": 0.0}
    for name in devices:
        group = "source" if name == "rctl" else "ctrl" if f".{topology.control_block}." in f".{name}." else "bias"
        groups[group] += spectra[name] ** 2
    densities = {key: np.array([values[f"{key}_{n + 1}"] for n in range(HARMONICS)]) ** 2 for key in outputs}
    return groups, densities


# ------------------------------------------------------------------ injection
def injection_runs(corner, topology, vctrl, imbalance, period):
    """Reference and injected transients; the ISF of each node in rad/C, and its change at twice the charge.

    The check run comes first. It kicks every node at twice its charge, CHECK_KICKS times each
    way at about CHECK_CYCLES apart, which is long enough for every mode to die out. How far each
    kick's phase still moves after a given number of cycles sets that node's spacing in its
    own run of PHASES injections, and the settled check steps are then compared with that
    run's ISF at the same phases.
    """
    charge_time = PULSE_WIDTH + PULSE_EDGE
    if set(topology.injected) != set(INJECTIONS) or not set(BOTH_SIGNS) <= set(INJECTIONS):
        raise pnoise.MeasurementFailed("the injected nodes and their charges do not match")
    nodes = [(key, topology.injected[key]) for key in INJECTIONS]

    # Every kick of every run lies on one lattice of phases, PHASES to the cycle, counted from
    # SETTLE, so the kicks of all runs fall on the same phases of the reference.
    def spacing(cycles):
        return cycles * period + period / PHASES

    # ngspice breaks its steps at each edge, and two edges a rounding error apart stop it, so
    # every pulse is written by this one line and every run carries the others' as dummies.
    def pulse(name, node, amplitude, delay, repeat, count):
        return (f"i{name} 0 {node} pulse(0 {amplitude:.6g} {delay:.12g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
                f"{PULSE_WIDTH:g} {repeat:.12g} {count})\n")

    # Check slots: node, sign and start. Every check is a pair of opposite kicks at one phase,
    # so the phase accumulated over the run stays small and the kicks stay on the lattice;
    # a node's second pair comes half a cycle after its first.
    slots = []
    for turn in range(CHECK_KICKS):
        for index, (key, net) in enumerate(nodes):
            lattice = (index + turn * PHASES // CHECK_KICKS) % PHASES
            for sign in (1, -1):
                start = SETTLE + len(slots) * CHECK_CYCLES * period + lattice * period / PHASES
                slots.append((key, net, sign, start))
    check_starts = np.array([slot[3] for slot in slots])
    check_stop = check_starts[-1] + CHECK_CYCLES * period
    longest = max(check_stop, SETTLE + PHASES * spacing(max(SPACINGS)))

    dummies = "rdummy dummy 0 1k\n"
    dummies += "".join(pulse(f"dummy{cycles}", "dummy", 1e-3, SETTLE, spacing(cycles), PHASES) for cycles in SPACINGS)
    dummies += "".join(pulse(f"dummychk{index}", "dummy", 1e-3, slot[3], 2 * longest, 1)
                       for index, slot in enumerate(slots))

    # the reference also writes the terminal voltages of the p-side devices, for the weighting of their shot noise
    terminals = sorted({topology.node(net) for devices in topology.weighted.values() for net in devices[0].nodes[:3]})

    def deck(name, sources, end, currents=False):
        saves, lines = "", []
        if currents:
            saves = ".save " + " ".join(f"v({net})" for net in terminals) + "\n"
            lines.append("wrdata terminals.txt " + " ".join(f"v({net})" for net in terminals))
        return (pnoise.circuit(corner, name, vctrl, imbalance) + dummies + sources + saves +
                f".save v(xdut.colp) v(xdut.coln)\n.tran 0.5p {end:.9g} 0 {MAX_STEP}\n" +
                pnoise.control("run", "set wr_singlescale", "set wr_vecnames",
                               "let vd = v(xdut.colp) - v(xdut.coln)", "wrdata wave.txt vd", *lines))

    def wave(name, sources, stop, currents=False):
        folder = corner.folder / name
        end = stop + 0.5 * period
        pnoise.run(deck(name, sources, end, currents), folder, ["wave.txt"] + (["terminals.txt"] if currents else []))
        time, vd = pnoise.table(folder / "wave.txt", 2)
        freq = measure.frequency(time, vd, start=SETTLE, stop=end)
        if abs(freq * period - 1) > 0.01:
            raise pnoise.MeasurementFailed(f"{name} ran at {freq / 1e9:.3f} GHz, not near the trimmed frequency")
        return time, vd

    reference = wave("isf_reference", "", longest, True)
    time, vd = reference
    first = measure.amplitude(time, vd, start=SETTLE - WINDOW_CYCLES * period, stop=SETTLE)
    last = measure.amplitude(time, vd, start=longest - WINDOW_CYCLES * period, stop=longest)
    if abs(first / last - 1) > SETTLED:
        raise pnoise.MeasurementFailed(f"amplitude still moved {abs(first / last - 1) * 100:.1f}% after {SETTLE * 1e9:g} ns")
    f_reference = measure.frequency(time, vd, start=SETTLE, stop=longest)

    # check run, every node at twice its charge
    sources = "".join(pulse(f"chk{index}", net, 2 * sign * INJECTIONS[key] / charge_time, start, 2 * longest, 1)
                      for index, (key, net, sign, start) in enumerate(slots))
    doubled = wave("isf_double", sources, check_stop)
    check_phases, check = pnoise.injection_steps(reference, doubled, check_starts + PULSE_EDGE + 0.5 * PULSE_WIDTH,
                                                 check_starts, check_stop, period, WINDOW_CYCLES)
    lag = pnoise.lagging(reference, doubled, check_starts, check_stop, period, WINDOW_CYCLES,
                         {cycles: spacing(cycles) for cycles in SPACINGS})

    isf, linearity, settled = {}, {}, {}
    for key, net in nodes:
        mine = np.array([index for index, slot in enumerate(slots) if slot[0] == key])
        # shortest spacing whose step misses the settled one by less than SETTLE_ERROR of the steps' rms
        scale = math.sqrt(np.mean(np.square(check[mine])))
        error = {cycles: math.sqrt(np.mean(np.square(lag[cycles][mine]))) / scale for cycles in SPACINGS}
        cycles = next((cycles for cycles in SPACINGS if error[cycles] < SETTLE_ERROR), max(SPACINGS))
        starts = SETTLE + np.arange(PHASES) * spacing(cycles)
        stop = SETTLE + PHASES * spacing(cycles)
        charge = INJECTIONS[key]

        # A node that turns nonlinear at small charge is kicked both ways, and half the
        # difference of the two steps keeps the odd part, which is free of the square term.
        runs = []
        for sign in ((1, -1) if key in BOTH_SIGNS else (1,)):
            name = f"isf_{key}" if sign > 0 else f"isf_{key}_negative"
            line = pulse("inj", net, sign * charge / charge_time, SETTLE, spacing(cycles), PHASES)
            injected = wave(name, line, stop)
            phases, steps = pnoise.injection_steps(reference, injected, starts + PULSE_EDGE + 0.5 * PULSE_WIDTH,
                                                   starts, stop, period, WINDOW_CYCLES)
            drift = pnoise.settling(reference, injected, starts, stop, period, WINDOW_CYCLES)
            runs.append((phases, sign * steps, drift))
        phases = pnoise.mean_phase([run[0] for run in runs])
        steps = np.mean([run[1] for run in runs], axis=0)
        found = measure.isf_from_injection(phases, steps, charge, 1.0)
        isf[key] = (phases, found)
        drift = np.concatenate([run[2] for run in runs])
        settled[key] = math.sqrt(np.mean(np.square(drift))) / (found.rms * charge)

        # The change is taken against the ISF's own rms, so that a point near a zero of the
        # ISF does not read as a large relative change.
        pairs = mine.reshape(-1, 2)
        measured = np.array([np.mean([check[index] * slots[index][2] for index in pair]) for pair in pairs])
        at = pnoise.mean_phase([check_phases[pairs[:, column]] for column in range(pairs.shape[1])])
        expected = pnoise.on_grid(phases, found.gamma * charge, at)
        change = math.sqrt(np.mean(np.square(measured / 2 - expected)))
        linearity[key] = change / (found.rms * charge)
        say(f"injection at {net}, {charge * 1e15:.3g} fC{' both ways' if key in BOTH_SIGNS else ''}, "
            f"{cycles} cycles apart ({error[cycles] * 100:.1f}% from settled): rms {found.rms * 1e-12:.3f} rad/pC, "
            f"mean {found.dc * 1e-12:.3f} rad/pC, {settled[key] * 100:.2f}% drift in the window, "
            f"{linearity[key] * 100:.2f}% change at twice the charge")

    data = pnoise.table(corner.folder / "isf_reference" / "terminals.txt", 1 + len(terminals))
    voltages = {net: pnoise.periodic_mean(reference, data[0], column, SETTLE, longest, GRID)
                for net, column in zip(terminals, data[1:])}
    return isf, linearity, settled, f_reference, quasi_static(corner, topology, voltages)


def quasi_static(corner, topology, voltages):
    """Collector and base current of each p-side group over the cycle, taken from a DC sweep of
    its device at each instant's base-emitter voltage and the mean collector-emitter voltage.

    The terminal currents of a transient carry the charging of the junctions too, which is not
    shot noise, so the transport currents are read from the device's DC characteristic. The
    sweep runs without self-heating: the junction's temperature follows the mean power, not
    the cycle, and its offset scales the current by a constant, which to_operating_point
    takes out.
    """
    sweep, lines, names = [], [f"dc vsweep {SWEEP_FROM} {SWEEP_TO} 0.002"], []
    for group, devices in topology.weighted.items():
        collector, base, emitter = (voltages[topology.node(net)] for net in devices[0].nodes[:3])
        vce = float(np.mean(collector - emitter))
        sweep += [f"x{group} c{group} b{group} 0 0 {devices[0].model} {' '.join(devices[0].params)} selft=0",
                  f"vce{group} c{group} 0 dc {vce:.6f}", f"eb{group} b{group} 0 vsweep 0 1"]
        names += [f"{group}_c", f"{group}_b"]
        # device parameters after a dc sweep hold its last point only, so the currents are
        # read from the sources that drive the collector and the base
        lines += [f"let {group}_c = -i(vce{group})", f"let {group}_b = -i(eb{group})"]
    deck = (f"* npn13G2 characteristics\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
            "vsweep vsweep 0 dc 0\n" + "\n".join(sweep) + "\n" +
            pnoise.control(*lines, "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(names)))
    pnoise.run(deck, corner.folder / "characteristics", ["sweep.txt"])
    table = pnoise.table(corner.folder / "characteristics" / "sweep.txt", 1 + len(names))
    vbe, columns = table[0], dict(zip(names, table[1:]))

    waveforms = {}
    for group, devices in topology.weighted.items():
        _, base, emitter = (voltages[topology.node(net)] for net in devices[0].nodes[:3])
        drive = np.maximum(base - emitter, vbe[0])
        if drive.max() > vbe[-1]:
            raise pnoise.MeasurementFailed(f"{group}: base-emitter voltage passes the swept range")
        for terminal in ("c", "b"):
            waveforms[f"{group}_{terminal}"] = len(devices) * np.interp(drive, vbe, columns[f"{group}_{terminal}"])
    return waveforms


# ------------------------------------------------------------------ phase noise
def white(name, sensitivity, psd):
    """A white current through an ISF given on the phase grid, in rad/C."""
    return measure.WhiteSource(name, float(np.sqrt(np.mean(np.square(sensitivity)))), psd, 1.0)


def shot(name, sensitivity, waveform):
    """Shot noise of a current that follows the cycle, through an ISF in rad/C, both sides."""
    weighted, mean = pnoise.weighted_isf(sensitivity, waveform)
    return white(name, weighted, 4 * CHARGE * mean)


def harmonics(name, sensitivity, densities):
    """A current whose density is known at the first harmonics; its DC term is left to the FM path."""
    parts = pnoise.harmonic_rms(sensitivity)
    densities = np.append(densities, np.full(parts.size, densities[-1]))[:parts.size]
    return [measure.WhiteSource(f"{name}_{n + 1}", float(part), float(density), 1.0)
            for n, (part, density) in enumerate(zip(parts, densities))]


def to_operating_point(waveforms, point):
    """Each current over the cycle scaled so that its mean is the operating point's current.

    The tail and the sinks fix the mean currents, and the sweep, run without self-heating,
    gives the shape. A mean far from the operating point's means that the waveform is not
    the device's current, which stops the bench.
    """
    scaled = {}
    for name, waveform in waveforms.items():
        group, terminal = name.rsplit("_", 1)
        ratio = point[f"{group}_i{terminal}"] / float(np.mean(waveform))
        if not 0.5 < ratio < 2.0:
            raise pnoise.MeasurementFailed(f"{name}: the mean over the cycle is {1 / ratio:.3g} times the "
                                           "operating point's current")
        say(f"{name}: the mean over the cycle is {1 / ratio:.3f} times the operating point's current")
        scaled[name] = waveform * ratio
    return scaled


def frequency_noise(name, density_hz2):
    return measure.FmSource(name, 1.0, math.sqrt(density_hz2))


def total(sources):
    result = measure.phase_noise(sources, OFFSET_HZ)
    if not math.isfinite(result.total):
        raise pnoise.MeasurementFailed(f"{sources[0].name} and the sources with it came out zero")
    return result.total


def main():
    corner = pnoise.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    topology = Topology(corner.netlist.read_text(), (ROOT / "cells" / "hyatune.sp").read_text())
    kt = 4 * BOLTZMANN * corner.kelvin

    imbalance = imbalance_currents(corner, topology)
    say("imbalance of " + ", ".join(f"{value * 1e6:.2f} uA into {net}" for net, value in imbalance.items()))
    vctrl, freq, kvco = trim(corner, imbalance)
    point = operating_point(corner, topology, vctrl, imbalance)
    results, linearity, settled, f_reference, waveforms = injection_runs(corner, topology, vctrl, imbalance, 1.0 / freq)
    if abs(f_reference - TARGET_HZ) > REFERENCE_TOLERANCE_HZ:
        raise pnoise.MeasurementFailed(f"the reference ran at {f_reference / 1e9:.4f} GHz after the trim")
    worst = max(abs(value) for value in linearity.values())
    if worst > LINEARITY_LIMIT:
        raise pnoise.MeasurementFailed(f"the ISF changed {worst * 100:.1f}% when the charge doubled")

    # A DC current I into a node drifts the phase at Gamma_dc I rad/s; a sink draws it out.
    sensitivity = {key: -results[key][1].dc / (2 * np.pi) for key in ("taila", "tailb", "fap", "fbp")}
    bias, densities = bias_noise(corner, topology, vctrl, freq, point, sensitivity)
    isf = {key: pnoise.on_grid(phases, found.gamma, GRID) for key, (phases, found) in results.items()}
    colp, bfa, bfb, fap, fbp = (isf[key] for key in ("colp", "bfa", "bfb", "fap", "fbp"))
    taila, tailb = isf["taila"], isf["tailb"]

    # core, each density doubled for the two sides
    groups = {
        "core_load":      [white("load", colp, 2 * kt / point["load_r"])],
        "core_base_fast": [white("base_fast", colp - bfa, 2 * kt / point["basea_r"])],
        "core_base_slow": [white("base_slow", colp - bfb, 2 * kt / point["baseb_r"])],
        "core_pair_a":    [white("pair_a_collector", colp - taila, 4 * CHARGE * point["paira_ic"]),
                           white("pair_a_base", fap - taila, 4 * CHARGE * point["paira_ib"])],
        "core_pair_b":    [white("pair_b_collector", colp - tailb, 4 * CHARGE * point["pairb_ic"]),
                           white("pair_b_base", fbp - tailb, 4 * CHARGE * point["pairb_ib"])],
        "core_cascode":   [white("cascode_base", colp, 4 * CHARGE * point["cascode_ib"])],
        "core_follower_fast": [white("follower_fast_collector", fap, 4 * CHARGE * point["followera_ic"]),
                               white("follower_fast_base", bfa - fap, 4 * CHARGE * point["followera_ib"])],
        "core_follower_slow": [white("follower_slow_collector", fbp, 4 * CHARGE * point["followerb_ic"]),
                               white("follower_slow_base", bfb - fbp, 4 * CHARGE * point["followerb_ib"])],
        "tail_fm":        [frequency_noise("bias", bias["bias"])],
        "tail_white":     (harmonics("tail_a", taila, densities["taila"]) +
                           harmonics("tail_b", tailb, densities["tailb"]) +
                           harmonics("sink_fast", fap, 2 * densities["fap"]) +
                           harmonics("sink_slow", fbp, 2 * densities["fbp"])),
        "ctrl":           [frequency_noise("ctrl", bias["ctrl"])],
        "source":         [frequency_noise("source", bias["source"])],
        "driver":         [white("driver_base", colp, 4 * CHARGE * point["driver_ib"])],
    }
    covered = {name.removeprefix("core_") for name in groups if name.startswith("core_")}
    if covered != set(topology.groups):
        raise pnoise.MeasurementFailed("core groups without a noise line: " +
                                       ", ".join(sorted(set(topology.groups) ^ covered)))
    stationary = total([source for sources in groups.values() for source in sources])

    # the same shot noise with each density following its device's current over the cycle
    w = to_operating_point(waveforms, point)
    groups["core_pair_a"] = [shot("pair_a_collector", colp - taila, w["paira_c"]),
                             shot("pair_a_base", fap - taila, w["paira_b"])]
    groups["core_pair_b"] = [shot("pair_b_collector", colp - tailb, w["pairb_c"]),
                             shot("pair_b_base", fbp - tailb, w["pairb_b"])]
    groups["core_follower_fast"] = [shot("follower_fast_collector", fap, w["followera_c"]),
                                    shot("follower_fast_base", bfa - fap, w["followera_b"])]
    groups["core_follower_slow"] = [shot("follower_slow_collector", fbp, w["followerb_c"]),
                                    shot("follower_slow_base", bfb - fbp, w["followerb_b"])]
    levels = {name: total(sources) for name, sources in groups.items()}
    every = [source for sources in groups.values() for source in sources]
    levels["core"] = total([source for name, sources in groups.items() if name.startswith("core") for source in sources])
    levels["tail"] = total(groups["tail_fm"] + groups["tail_white"])

    figures = {"l1m_dbc": total(every), "l1m_stationary_dbc": stationary}

    # White frequency noise of the Verilog-A model's core: everything but the converter, the
    # bias lines at 1 MHz and the control source, which the model takes as vn_ctrl at VCTRL
    # or leaves to the PLL deck.
    model_core = total([source for name, sources in groups.items()
                        if name.startswith("core") or name in ("driver", "tail_white") for source in sources])
    figures["model_l1m_core_dbc"] = model_core
    figures["model_sf_core_hz2"] = 2 * OFFSET_HZ ** 2 * 10 ** (model_core / 10)
    order = ["core", "tail", "ctrl", "source", "driver", "core_load", "core_base_fast", "core_base_slow",
             "core_pair_a", "core_pair_b", "core_cascode", "core_follower_fast", "core_follower_slow",
             "tail_fm", "tail_white"]
    figures |= {f"l1m_{name}_dbc": levels[name] for name in order}
    figures |= {"trim_vctrl_v": vctrl, "trim_freq_ghz": f_reference / 1e9, "kvco_ghz_v": kvco / 1e9}
    figures |= {f"k_{key}_ghz_ma": value / 1e12 for key, value in sensitivity.items()}
    figures |= {f"gamma_rms_{key}": results[key][1].rms * 1e-12 for key in INJECTIONS}
    figures |= {"isf_linearity_pct": worst * 100, "isf_settling_pct": max(settled.values()) * 100}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise pnoise.MeasurementFailed(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU in ngspice at {corner.name}")


if __name__ == "__main__":
    try:
        main()
    except (pnoise.SimulationFailed, pnoise.MeasurementFailed, measure.NoOscillation, measure.BadInput) as error:
        say(f"failed: {error}")
        sys.exit(1)
