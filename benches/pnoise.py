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
MAX_STEP        = "0.5p"

# ------------------------------------------------------------------ trim
VCTRL_LOW         = 0.0
VCTRL_HIGH        = 1.5
TRIM_START        = (0.5, 1.0)
TRIM_STEPS        = 6
TRIM_TOLERANCE_HZ = 5e6
TRIM_STOP         = 3e-9
TRIM_WINDOW       = 1.5e-9
IMBALANCE_V       = 1e-3
IMBALANCE_PROBE   = 100e-6

# ------------------------------------------------------------------ sensitivities
TAIL_STEP     = 40e-6
FOLLOWER_STEP = 20e-6       # added to each sink

# ------------------------------------------------------------------ injection
SETTLE                 = 2e-9
PHASES                 = 16
CHECK_PHASES           = 8
CYCLES_APART           = 8
WINDOW_CYCLES          = 3
PULSE_EDGE             = 0.2e-12
PULSE_WIDTH            = 0.4e-12
LINEARITY_LIMIT        = 0.10
SETTLED                = 0.02
REFERENCE_TOLERANCE_HZ = 20e6
GRID                   = 720
HARMONICS              = 4

# Charge per injection, small enough that doubling it moves the ISF by a few percent.
# bfp carries only a few fF, bootstrapped by the follower, so it takes a twentieth.
INJECTIONS = {
    "colp": 1e-15,
    "bfp":  0.05e-15,
    "fop":  1e-15,
    "tail": 1e-15,
}


def say(text):
    print(f"pnoise: {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------ topology
class Topology:
    """Nets and devices of the core and driver, found from their connections."""

    def __init__(self, netlist_text, parent_text):
        top_ports, top = pnoise.subcircuit(parent_text, "hyatune")
        core_ports, core = pnoise.subcircuit(netlist_text, "hyatune_core")
        driver_ports, driver = pnoise.subcircuit(netlist_text, "hyatune_driver")
        self.blocks = [one for one in top if one.model in ("hyatune_vi", "hyatune_bias", "hyatune_mirror")]
        self.top_ports = top_ports
        core_instance = self._one(top, "hyatune_core")
        driver_instance = self._one(top, "hyatune_driver")
        self.core_path = f"xdut.{core_instance.name}"
        self.core_nets = dict(zip(core_ports, core_instance.nodes))
        if len(core_ports) != len(core_instance.nodes):
            raise pnoise.MeasurementFailed("hyatune_core has other ports than its instance in hyatune")

        npn = [one for one in core if one.model == "npn13g2"]
        rppd = [one for one in core if one.model == "rppd"]
        self.pair = [one for one in npn if one.nodes[1] == "inp" and one.nodes[2] == "itail"]
        pair_collectors = {one.nodes[0] for one in self.pair}
        self.cascode = [one for one in npn if one.nodes[0] == "colp" and one.nodes[2] in pair_collectors]
        self.loads = [one for one in rppd if set(one.nodes[:2]) == {"vcc", "colp"}]
        self.base_resistors = [one for one in rppd if "colp" in one.nodes[:2] and "vcc" not in one.nodes[:2]]
        follower_bases = {node for one in self.base_resistors for node in one.nodes[:2]} - {"colp"}
        self.followers = [one for one in npn if one.nodes[1] in follower_bases and one.nodes[2] == "fop"]
        if len(follower_bases) != 1:
            raise pnoise.MeasurementFailed("no single follower base net behind the base resistors")
        self.follower_base = follower_bases.pop()
        for role in ("pair", "cascode", "loads", "base_resistors", "followers"):
            if not getattr(self, role):
                raise pnoise.MeasurementFailed(f"no {role.replace('_', ' ')} found in hyatune_core")

        self.driver_path = f"xdut.{driver_instance.name}"
        self.driver_nets = dict(zip(driver_ports, driver_instance.nodes))
        self.driver_inputs = [one for one in driver if one.model == "npn13g2" and one.nodes[1] == "inp"]
        self.driver_tail = [one for one in driver if one.model == "npn13g2" and one.nodes[1] == "bdrv"]
        if not self.driver_inputs or not self.driver_tail or "bdrv" not in driver_ports:
            raise pnoise.MeasurementFailed("no input pair or tail found in hyatune_driver")
        self.cascode_bases = [one for one in npn if one.nodes[1] == "vcas"]

        # control path: the converter and reference A, the diode on the span
        self.control_block = self._one(top, "hyatune_vi").name
        mirror_name = self._one(top, "hyatune_mirror").name
        _, mirror = pnoise.subcircuit(netlist_text, "hyatune_mirror")
        reference = [one for one in mirror if one.model == "npn13g2" and one.nodes[0] == one.nodes[1] == "ispan"]
        emitters = {one.nodes[2] for one in reference}
        degeneration = [one for one in mirror if one.model == "rppd" and emitters & set(one.nodes[:2])]
        self.control_devices = ([f"q.{mirror_name}.{one.name}.qnpn13g2" for one in reference] +
                                [f"n.{mirror_name}.{one.name}.nr1" for one in degeneration])

    @staticmethod
    def _one(instances, model):
        found = [one for one in instances if one.model == model]
        if len(found) != 1:
            raise pnoise.MeasurementFailed(f"hyatune holds {len(found)} instances of {model}")
        return found[0]

    def node(self, net):
        """Top-level name of a core net, through the parent where it is a port."""
        if net in self.core_nets:
            return f"xdut.{self.core_nets[net]}"
        return f"{self.core_path}.{net}"

    def transistor(self, instance, block="core"):
        path = self.core_path if block == "core" else self.driver_path
        return f"q.{path}.{instance.name}.qnpn13g2"

    def resistor(self, instance):
        return f"n.{self.core_path}.{instance.name}.nr1"

    @property
    def injected(self):
        return {"colp": self.node("colp"), "bfp": self.node(self.follower_base),
                "fop": self.node("inp"), "tail": self.node("itail")}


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


def imbalance_current(corner, topology):
    """Bench current into the pair input that moves it by 1 mV at the operating point."""
    fop = topology.node("inp")
    deck = (pnoise.circuit(corner, "imbalance", 0.5 * (VCTRL_LOW + VCTRL_HIGH), 0.0) +
            f"iprobe 0 {fop} dc 0\n" +
            pnoise.control("op", f"let v_open = v({fop})", "print v_open", f"alter iprobe dc = {IMBALANCE_PROBE:g}",
                           "op", f"let v_probed = v({fop})", "print v_probed"))
    log = pnoise.run(deck, corner.folder / "imbalance")
    values = pnoise.printed(log, ["v_open", "v_probed"])
    rout = (values["v_probed"] - values["v_open"]) / IMBALANCE_PROBE
    if not 1.0 < rout < 1e5:
        raise pnoise.MeasurementFailed(f"pair input resistance {rout:.3g} Ohm is implausible")
    return IMBALANCE_V / rout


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
    points = list(points.items())

    # slope from the two points nearest the target
    near = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
    kvco = (near[0][1] - near[1][1]) / (near[0][0] - near[1][0])
    return vctrl, freq, kvco


# ------------------------------------------------------------------ operating point
def operating_point(corner, topology, vctrl, imbalance):
    """Device currents, resistor values and the nets that the noise deck holds, at the trimmed point."""
    wanted = {}
    for side, instances in (("pair", topology.pair), ("cascode", topology.cascode),
                            ("follower", topology.followers)):
        for index, one in enumerate(instances):
            device = topology.transistor(one)
            wanted[f"{side}_ic_{index}"] = f"@{device}[ic]"
            wanted[f"{side}_ib_{index}"] = f"@{device}[ib]"
    for index, one in enumerate(topology.cascode_bases):
        wanted[f"vcas_ib_{index}"] = f"@{topology.transistor(one)}[ib]"
    for index, one in enumerate(topology.driver_inputs):
        wanted[f"driver_ib_{index}"] = f"@{topology.transistor(one, 'driver')}[ib]"
    for index, one in enumerate(topology.driver_tail):
        wanted[f"bdrv_ib_{index}"] = f"@{topology.transistor(one, 'driver')}[ib]"
    for role, instances in (("load", topology.loads), ("base", topology.base_resistors)):
        for index, one in enumerate(instances):
            wanted[f"{role}_r_{index}"] = f"@{topology.resistor(one)}[r_dc]"
    for net in ("itail", "inp", "inn"):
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

    return {
        "pair_ic": total("pair_ic_"), "pair_ib": total("pair_ib_"),
        "cascode_ib": total("cascode_ib_"), "follower_ic": total("follower_ic_"),
        "follower_ib": total("follower_ib_"), "driver_ib": total("driver_ib_"),
        "vcas_load": total("vcas_ib_"), "bdrv_load": total("bdrv_ib_"),
        "load_r": parallel("load_r_"), "base_r": parallel("base_r_"),
        "v_tail": values["v_itail"], "v_fop": values["v_inp"], "v_fon": values["v_inn"],
    }


# ------------------------------------------------------------------ frequency sensitivity
def sensitivities(corner, topology, vctrl, imbalance, base_freq):
    """Frequency against tail and follower-sink current, from DC bench currents held through the run."""
    tail = topology.node("itail")
    fop, fon = topology.node("inp"), topology.node("inn")
    f_tail = oscillation(corner, "k_tail", vctrl, imbalance, f"iktail {tail} 0 dc {TAIL_STEP:g}\n")
    f_follower = oscillation(corner, "k_follower", vctrl, imbalance,
                             f"ikfp {fop} 0 dc {FOLLOWER_STEP:g}\nikfn {fon} 0 dc {FOLLOWER_STEP:g}\n")
    return (f_tail - base_freq) / TAIL_STEP, (f_follower - base_freq) / FOLLOWER_STEP


# ------------------------------------------------------------------ bias and control noise
def bias_noise(corner, topology, vctrl, freq, point, k_tail, k_follower):
    """.noise of vi, bias and mirror, their outputs held at the core's operating point.

    At 1 MHz the output is the frequency deviation itself, K_tail i_tail + K_follower (i_p + i_n) / 2,
    so correlated noise in the three outputs adds as it does in the oscillator. The tail and sink
    densities near the first harmonics feed the white part through the ISF.
    """
    rename = dict(zip(topology.top_ports, ("vcc", "0", "vctrl", "ibias", "outp", "outn")))
    blocks = "\n".join(f"{one.name} {' '.join(rename.get(node, node) for node in one.nodes)} {one.model}"
                       for one in topology.blocks)
    nets = {node: topology.core_nets[port] for port, node in (("itail", "tail"), ("inp", "fop"), ("inn", "fon"))}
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
vtail  {nets['tail']} 0 dc {point['v_tail']:.6f}
vfop   {nets['fop']} 0 dc {point['v_fop']:.6f}
vfon   {nets['fon']} 0 dc {point['v_fon']:.6f}
ivcas  {topology.core_nets['vcas']} 0 dc {point['vcas_load']:.6g}
ibdrv  {topology.driver_nets['bdrv']} 0 dc {point['bdrv_load']:.6g}

* frequency deviation in Hz, and each output current
hfm1   fm1 0   vtail {k_tail:.6g}
hfm2   fm2 fm1 vfop  {k_follower / 2:.6g}
hfm3   fm  fm2 vfon  {k_follower / 2:.6g}
htail  ntail 0 vtail 1
hsink  nsink 0 vfop  1
"""
    harmonics = [f"{output}_{n + 1}" for output in ("tail", "sink") for n in range(HARMONICS)]
    lines = ["op", "let tail_ma = -i(vtail) * 1e3", "let sink_ma = -i(vfop) * 1e3", "print tail_ma sink_ma"]
    # each noise run over several frequencies leaves a spectral plot and an integrated one
    for index, output in enumerate(("tail", "sink")):
        lines.append(f"noise v(n{output}) vctl lin {HARMONICS} {freq:.6g} {HARMONICS * freq:.6g}")
        lines += [f"let {output}_{n + 1} = noise{2 * index + 1}.onoise_spectrum[{n}]" for n in range(HARMONICS)]
        lines += [f"print {name}" for name in harmonics if name.startswith(output)]
    lines += ["noise v(fm) vctl dec 1 1e6 1e6 1", "print all"]
    deck += pnoise.control(*lines)
    log = pnoise.run(deck, corner.folder / "noise")
    values = pnoise.printed(log, ["tail_ma", "sink_ma"] + harmonics)
    say(f"noise deck sinks {values['tail_ma']:.3f} mA of tail and {values['sink_ma']:.3f} mA a follower")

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
        control = f".{topology.control_block}." in f".{name}." or name in topology.control_devices
        group = "source" if name == "rctl" else "ctrl" if control else "bias"
        groups[group] += spectra[name] ** 2
    tail = np.array([values[f"tail_{n + 1}"] for n in range(HARMONICS)]) ** 2
    sink = np.array([values[f"sink_{n + 1}"] for n in range(HARMONICS)]) ** 2
    return groups, tail, sink


# ------------------------------------------------------------------ injection
def injection_runs(corner, topology, vctrl, imbalance, period):
    """Reference and injected transients; the ISF of each node in rad/C, and its change at twice the charge."""
    spacing = CYCLES_APART * period + period / PHASES
    charge_time = PULSE_WIDTH + PULSE_EDGE

    # The reference carries the same pulse into a dummy load, so that both runs break their steps alike.
    def deck(name, node, charge, count):
        target = node or "dummy"
        amplitude = charge / charge_time if node else 1e-3
        end = stops[count]
        return (pnoise.circuit(corner, name, vctrl, imbalance) +
                "rdummy dummy 0 1k\n" +
                f"iinj 0 {target} pulse(0 {amplitude:.6g} {SETTLE:.6g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
                f"{PULSE_WIDTH:g} {spacing:.9g})\n" +
                f".save v(xdut.colp) v(xdut.coln)\n.tran 0.5p {end:.9g} 0 {MAX_STEP}\n" +
                pnoise.control("run", "set wr_singlescale", "set wr_vecnames",
                               "let vd = v(xdut.colp) - v(xdut.coln)", "wrdata wave.txt vd"))

    def wave(name, node, charge, count):
        folder = corner.folder / name
        pnoise.run(deck(name, node, charge, count), folder, ["wave.txt"])
        time, vd = pnoise.table(folder / "wave.txt", 2)
        freq = measure.frequency(time, vd, start=SETTLE - 1e-9, stop=stops[count])
        if abs(freq * period - 1) > 0.01:
            raise pnoise.MeasurementFailed(f"{name} ran at {freq / 1e9:.3f} GHz, not near the trimmed frequency")
        return time, vd

    starts = SETTLE + np.arange(PHASES) * spacing
    centres = starts + PULSE_EDGE + 0.5 * PULSE_WIDTH
    stops = {count: SETTLE + count * spacing - 0.5 * period for count in (PHASES, CHECK_PHASES)}
    reference = wave("isf_reference", None, 0.0, PHASES)
    time, vd = reference
    first = measure.amplitude(time, vd, start=SETTLE - WINDOW_CYCLES * period, stop=SETTLE)
    last = measure.amplitude(time, vd, start=stops[PHASES] - WINDOW_CYCLES * period, stop=stops[PHASES])
    if abs(first / last - 1) > SETTLED:
        raise pnoise.MeasurementFailed(f"amplitude still moved {abs(first / last - 1) * 100:.1f}% after {SETTLE * 1e9:g} ns")
    f_reference = measure.frequency(time, vd, start=SETTLE, stop=stops[PHASES])

    isf, linearity = {}, {}
    for key, net in topology.injected.items():
        charge = INJECTIONS[key]
        injected = wave(f"isf_{key}", net, charge, PHASES)
        phases, steps = pnoise.injection_steps(reference, injected, centres, starts, stops[PHASES], period,
                                               WINDOW_CYCLES)
        isf[key] = (phases, measure.isf_from_injection(phases, steps, charge, 1.0))

        # the first injections again at twice the charge
        doubled = wave(f"isf_{key}_double", net, 2 * charge, CHECK_PHASES)
        check_phases, check = pnoise.injection_steps(reference, doubled, centres[:CHECK_PHASES],
                                                     starts[:CHECK_PHASES], stops[CHECK_PHASES], period,
                                                     WINDOW_CYCLES)
        expected = pnoise.on_grid(phases, steps, check_phases)
        linearity[key] = math.sqrt(np.mean(np.square(check / 2)) / np.mean(np.square(expected))) - 1
        say(f"injection at {net}, {charge * 1e15:.3g} fC: rms {isf[key][1].rms * 1e-12:.3f} rad/pC, "
            f"mean {isf[key][1].dc * 1e-12:.3f} rad/pC, {linearity[key] * 100:+.2f}% at twice the charge")
    return isf, linearity, f_reference


# ------------------------------------------------------------------ phase noise
def white(name, sensitivity, psd):
    """A white current through an ISF given on the phase grid, in rad/C."""
    return measure.WhiteSource(name, float(np.sqrt(np.mean(np.square(sensitivity)))), psd, 1.0)


def harmonics(name, sensitivity, densities):
    """A current whose density is known at the first harmonics; its DC term is left to the FM path."""
    parts = pnoise.harmonic_rms(sensitivity)
    densities = np.append(densities, np.full(parts.size, densities[-1]))[:parts.size]
    return [measure.WhiteSource(f"{name}_{n + 1}", float(part), float(density), 1.0)
            for n, (part, density) in enumerate(zip(parts, densities))]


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

    imbalance = imbalance_current(corner, topology)
    say(f"imbalance of {imbalance * 1e6:.2f} uA into the pair input")
    vctrl, freq, kvco = trim(corner, imbalance)
    point = operating_point(corner, topology, vctrl, imbalance)
    k_tail, k_follower = sensitivities(corner, topology, vctrl, imbalance, freq)
    bias, tail_density, sink_density = bias_noise(corner, topology, vctrl, freq, point, k_tail, k_follower)
    results, linearity, f_reference = injection_runs(corner, topology, vctrl, imbalance, 1.0 / freq)
    if abs(f_reference - TARGET_HZ) > REFERENCE_TOLERANCE_HZ:
        raise pnoise.MeasurementFailed(f"the reference ran at {f_reference / 1e9:.4f} GHz after the trim")
    worst = max(abs(value) for value in linearity.values())
    if worst > LINEARITY_LIMIT:
        raise pnoise.MeasurementFailed(f"the ISF changed {worst * 100:.1f}% when the charge doubled")
    isf = {key: pnoise.on_grid(phases, found.gamma, GRID) for key, (phases, found) in results.items()}
    say(f"from the ISF means, {-results['tail'][1].dc / (2e12 * np.pi):.3f} GHz/mA of tail and "
        f"{-results['fop'][1].dc / (1e12 * np.pi):.3f} GHz/mA of follower current")
    colp, bfp, fop, tail = isf["colp"], isf["bfp"], isf["fop"], isf["tail"]

    # core, each density doubled for the two sides
    groups = {
        "core_load":     [white("load", colp, 2 * kt / point["load_r"])],
        "core_base":     [white("base", colp - bfp, 2 * kt / point["base_r"])],
        "core_pair":     [white("pair_collector", colp - tail, 4 * CHARGE * point["pair_ic"]),
                          white("pair_base", fop - tail, 4 * CHARGE * point["pair_ib"])],
        "core_cascode":  [white("cascode_base", colp, 4 * CHARGE * point["cascode_ib"])],
        "core_follower": [white("follower_collector", fop, 4 * CHARGE * point["follower_ic"]),
                          white("follower_base", bfp - fop, 4 * CHARGE * point["follower_ib"])],
        "tail_fm":       [frequency_noise("bias", bias["bias"])],
        "tail_white":    harmonics("tail", tail, tail_density) + harmonics("sink", fop, 2 * sink_density),
        "ctrl":          [frequency_noise("ctrl", bias["ctrl"])],
        "source":        [frequency_noise("source", bias["source"])],
        "driver":        [white("driver_base", colp, 4 * CHARGE * point["driver_ib"])],
    }
    levels = {name: total(sources) for name, sources in groups.items()}
    every = [source for sources in groups.values() for source in sources]
    levels["core"] = total([source for name, sources in groups.items() if name.startswith("core") for source in sources])
    levels["tail"] = total(groups["tail_fm"] + groups["tail_white"])

    figures = {"l1m_dbc": total(every)}
    order = ["core", "tail", "ctrl", "source", "driver", "core_load", "core_base", "core_pair", "core_cascode",
             "core_follower", "tail_fm", "tail_white"]
    figures |= {f"l1m_{name}_dbc": levels[name] for name in order}
    figures |= {"trim_vctrl_v": vctrl, "trim_freq_ghz": f_reference / 1e9, "kvco_ghz_v": kvco / 1e9,
                "k_tail_ghz_ma": k_tail / 1e12, "k_follower_ghz_ma": k_follower / 1e12}
    figures |= {f"gamma_rms_{key}": results[key][1].rms * 1e-12 for key in INJECTIONS}
    figures |= {"isf_linearity_pct": worst * 100}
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
