#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py
# Verilog-A model fitted from block simulations, against the transistors
# ------------------------------------------------------------------------------

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hyatune import measure, model_fit, pnoise, readers  # noqa: E402

VCTRL_MAX     = 1.5
DC_STEP       = 0.025         # V
CORE_LEVELS   = 9             # 0 to 1.5 V
CORE_FIRST    = 4.0e-9
CORE_STEP     = 2.5e-9
CIRCUIT_LEVELS = 11           # 0 to 1.5 V in 0.15 V, as the sweep bench
CIRCUIT_FIRST = 2.5e-9
CIRCUIT_STEP  = 5.0e-9
WINDOW        = 1.0e-9
MODEL_STEP    = 0.01          # V
MODEL_DWELL   = 0.6e-9
MODEL_WINDOW  = 0.5e-9        # five periods at 10 GHz
EDGE          = 20e-12
TARGET_HZ     = 17e9
OFFSET_HZ     = 1e6
LOAD_OHM      = 50.0
TERM_OHM      = 50.0          # driver's back terminations, design value
IMBALANCE_V   = 1e-3
BOLTZMANN_Q   = 8.617333e-5   # V/K
MAX_STEP      = "0.5p"

# the mirror's outputs and inputs as the parent names them
HELD   = ("itaila", "itailb", "fap", "fan", "fbp", "fbn")
INPUTS = ("itra", "itrb", "ifloor", "ispan")
FEEDS  = ("itra", "itrb", "ispan")              # from the converter


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------ parent variants
def parent_variant(name, drop, ports, edit=lambda line: line):
    """The parent with some blocks left out, its named inner nets brought out as ports."""
    text = (ROOT / "cells" / "hyatune.sp").read_text()
    outer, top = pnoise.subcircuit(text, "hyatune")
    models = {one.model for one in top}
    for needed in ("hyatune_vi", "hyatune_bias", "hyatune_mirror", "hyatune_core", "hyatune_driver"):
        if needed not in models:
            raise pnoise.MeasurementFailed(f"hyatune lacks {needed}")
    mirror = next(one for one in top if one.model == "hyatune_mirror")
    if mirror.nodes[1:5] != INPUTS or mirror.nodes[6:] != HELD:
        raise pnoise.MeasurementFailed(f"the mirror's nets in hyatune are {mirror.nodes}, not the bench's")

    body, inside = [], False
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "hyatune":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[-1].lower() not in drop:
            body.append(edit(line))

    # ports that the blocks left out no longer reach stay off the variant
    used = {word.lower() for line in body if not line.lstrip().startswith("*") for word in line.split()}
    pins = [port for port in outer if port in used] + list(ports)
    text = f".subckt {name} {' '.join(pins)}\n" + "\n".join(body) + "\n.ends\n"
    return text, " ".join("0" if pin == "gnd" else pin for pin in pins)


def on_mirror(rename):
    def edit(line):
        words = line.split(";")[0].split()
        if words[-1].lower() != "hyatune_mirror":
            return line
        return " ".join(rename.get(word.lower(), word) for word in words)
    return edit


def split_vi_supply(line):
    words = line.split(";")[0].split()
    if words[-1].lower() == "hyatune_vi":
        words[1] = "vccvi"
    return " ".join(words)


def imbalance_current(corner, sweep):
    """Current into a collector that stands for 1 mV at the pair input, gm from the tail at 0 V."""
    tail = float(sweep.tail_a[0] + sweep.tail_b[0])
    return IMBALANCE_V * tail / (2 * BOLTZMANN_Q * corner.kelvin)


def head(corner, title):
    return (f"* {title}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
            ".options method=gear reltol=1e-4\n")


def staircase(times, values):
    """PWL that holds each value until its edge."""
    points = [f"0 {values[0]:.6g}"]
    for time, before, after in zip(times, values[:-1], values[1:]):
        points.append(f"{time:.6g} {before:.6g} {time + EDGE:.6g} {after:.6g}")
    return "pwl(" + " ".join(points) + ")"


# ------------------------------------------------------------------ control path
def control_circuit(corner, holds, title):
    rename = {net: f"m{net}" for net in INPUTS}
    ports = list(HELD) + list(INPUTS) + [f"m{net}" for net in INPUTS] + ["vccvi"]

    def edit(line):
        return split_vi_supply(on_mirror(rename)(line))
    holding = "\n".join(f"vh{net} {net} 0 {holds[net]:.5f}" for net in HELD)
    splits = "\n".join(f"vm{net} {net} m{net} 0" for net in INPUTS)
    subckt, pins = parent_variant("hyatune_control", ("hyatune_core", "hyatune_driver"), ports, edit)
    return head(corner, title) + subckt + f"""
vcc    vcc   0 {{vdd}}
vmvcc  vcc   vccvi 0
vctl   vctrl 0 dc 0 ac 1
bibias 0 ibias i = 100u*(temper+273.15)/300.15
xctl   {pins} hyatune_control

* the mirror's outputs held at the core's operating voltages
{holding}
* the mirror's inputs split from the converter and bias
{splits}
"""


def control_sweep(corner, holds, name):
    lets = [f"let sink_{net} = -i(vh{net})" for net in HELD] + \
           [f"let feed_{net} = i(vm{net})" for net in INPUTS] + ["let supply_vi = i(vmvcc)"]
    vectors = [f"sink_{net}" for net in HELD] + [f"feed_{net}" for net in INPUTS] + ["supply_vi"]
    deck = control_circuit(corner, holds, "converter, bias and mirror against VCTRL") + pnoise.control(
        f"dc vctl 0 {VCTRL_MAX} {DC_STEP}", *lets, "wrdata control.txt " + " ".join(vectors))
    pnoise.run(deck, corner.folder / name, ["control.txt"])
    vctrl, data = readers.read_wrdata(corner.folder / name / "control.txt", len(vectors))
    return model_fit.ControlSweep(vctrl=vctrl, tail_a=data[0], tail_b=data[1], followers=data[2:6],
                                  feeds=data[6:10], supply=data[10])


def control_port(corner, holds):
    """VCTRL's input capacitance at mid-range and IBIAS's input resistance, from the control block."""
    deck = control_circuit(corner, holds, "control input and bias input") + pnoise.control(
        f"alter vctl dc = {VCTRL_MAX / 2}", "op", f"let r_ibias = v(ibias) / {100e-6 * corner.kelvin / 300.15:.6g}",
        "print r_ibias", "ac lin 1 10meg 10meg", "let c_ctrl = -imag(i(vctl)) / (2*pi*10meg)", "print c_ctrl")
    log = pnoise.run(deck, corner.folder / "port")
    values = pnoise.printed(log, ["r_ibias", "c_ctrl"])
    if not (0 < values["c_ctrl"] < 10e-12 and values["r_ibias"] > 0):
        raise pnoise.MeasurementFailed(f"control port reads {values}")
    return values


def control_noise(corner, holds, sweep, params, vctrl):
    """Noise of converter, bias and mirror at 1 MHz, referred to VCTRL through the model's own weights."""
    tail_a = float(np.interp(vctrl, sweep.vctrl, sweep.tail_a))
    tail_b = float(np.interp(vctrl, sweep.vctrl, sweep.tail_b))
    share = tail_a / (tail_a + tail_b)
    slope = params["c_1"] + 2 * params["c_2"] * share + 3 * params["c_3"] * share ** 2
    weights = {"itaila": slope * tail_b / (tail_a + tail_b) ** 2,
               "itailb": -slope * tail_a / (tail_a + tail_b) ** 2}
    for net in HELD[2:]:
        weights[net] = params["c_f"] / 4
    total = " + ".join(f"({weight / 1e9:.6g}) * i(vh{net})" for net, weight in weights.items())
    deck = control_circuit(corner, holds, "control path noise referred to VCTRL") + f"""
* frequency in GHz as the model weighs the mirror's outputs
bsum   fsum 0 v = {total}
""" + pnoise.control(f"alter vctl dc = {vctrl:.5f}", "op",
                     f"noise v(fsum) vctl lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}", "setplot noise1",
                     "let vn_ctrl = inoise_spectrum", "print vn_ctrl")
    log = pnoise.run(deck, corner.folder / "noise")
    return pnoise.printed(log, ["vn_ctrl"])["vn_ctrl"]


# ------------------------------------------------------------------ core
def core_run(corner, sweep):
    """Core, mirror, bias and driver fed by the converter's currents at nine control levels."""
    levels = np.linspace(0.0, VCTRL_MAX, CORE_LEVELS)
    edges = [CORE_FIRST + index * CORE_STEP for index in range(CORE_LEVELS - 1)]
    stop = edges[-1] + CORE_STEP
    ports = list(FEEDS) + list(HELD)
    feeds = "\n".join(f"i{net} 0 {net} "
                      f"{staircase(edges, np.interp(levels, sweep.vctrl, sweep.feeds[INPUTS.index(net)]))}"
                      for net in FEEDS)
    subckt, pins = parent_variant("hyatune_oscillator", ("hyatune_vi",), ports)
    deck = head(corner, "core, mirror, bias and driver with the converter's currents") + subckt + f"""
vcc    vcc   0 {{vdd}}
vctl   vctrl 0 0
bibias 0 ibias i = 100u*(temper+273.15)/300.15
xosc   {pins} hyatune_oscillator
rop    outp  vcc 50
ron    outn  vcc 50
cop    outp  0 20f
con    outn  0 20f

* converter currents, stepped with the control levels
{feeds}

* imbalance, 1 mV at the pair input, stepped on at t = 0
iimb   vcc xosc.colp pwl(0 0 10p {imbalance_current(corner, sweep):.6g})
""" + pnoise.control("op", *(f"let hold_{net} = v({net})" for net in HELD),
                     *(f"print hold_{net}" for net in HELD),
                     f"tran 0.25p {stop:.6g} 0 {MAX_STEP}", "linearize v(outp) v(outn) i(vcc)",
                     "wrdata core.txt v(outp) v(outn) i(vcc)")
    log = pnoise.run(deck, corner.folder / "core", ["core.txt"])
    holds = pnoise.printed(log, [f"hold_{net}" for net in HELD])
    time, (outp, outn, supply) = readers.read_wrdata(corner.folder / "core" / "core.txt", 3)
    ends = edges + [stop]
    freqs = model_fit.step_frequencies(time, outp, outn, ends, WINDOW)
    dc, ac, current = [], [], []
    for end, freq in zip(ends, freqs):
        one_dc, one_ac = model_fit.output_currents(time, outp, outn, freq, end - WINDOW, end,
                                                   LOAD_OHM, TERM_OHM, corner_vdd())
        keep = (time >= end - WINDOW) & (time <= end)
        dc.append(one_dc)
        ac.append(one_ac)
        current.append(-measure.mean_over(time[keep], supply[keep]))
    return levels, freqs, np.array(dc), np.array(ac), np.array(current), \
        {net: holds[f"hold_{net}"] for net in HELD}


# ------------------------------------------------------------------ whole circuit
def circuit_run(corner, sweep):
    """The whole transistor circuit, VCTRL stepped through 1 kOhm."""
    levels = np.linspace(0.0, VCTRL_MAX, CIRCUIT_LEVELS)
    edges = [CIRCUIT_FIRST + index * CIRCUIT_STEP for index in range(CIRCUIT_LEVELS - 1)]
    stop = edges[-1] + CIRCUIT_STEP
    deck = pnoise.circuit(corner, "whole circuit, VCTRL stepped", 0.0, {"colp": imbalance_current(corner, sweep)},
                          control=staircase(edges, levels)) + pnoise.control(
        f"tran 0.25p {stop:.6g} 0 {MAX_STEP}", "linearize v(outp) v(outn)", "wrdata circuit.txt v(outp) v(outn)")
    pnoise.run(deck, corner.folder / "circuit", ["circuit.txt"])
    time, (outp, outn) = readers.read_wrdata(corner.folder / "circuit" / "circuit.txt", 2)
    return levels, model_fit.step_frequencies(time, outp, outn, edges + [stop], WINDOW)


# ------------------------------------------------------------------ model
def model_run(corner, params):
    """The compiled model stepped over the control range in 10 mV, VCTRL driven directly."""
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "hyatune.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "hyatune.va"), "-o", str(osdi)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise pnoise.SimulationFailed(f"openvaf failed on model/hyatune.va, see {folder}/openvaf.log")

    count = int(round(VCTRL_MAX / MODEL_STEP)) + 1
    levels = np.linspace(0.0, VCTRL_MAX, count)
    edges = [MODEL_DWELL * (index + 1) for index in range(count - 1)]
    stop = edges[-1] + MODEL_DWELL
    deck = f"""* Verilog-A model, VCTRL stepped
.options method=gear reltol=1e-4
.model hyatune hyatune
vcc    vcc   0 {corner_vdd()}
vctl   vctrl 0 {staircase(edges, levels)}
iibias 0 ibias 100u
nhya   vcc 0 vctrl ibias outp outn hyatune {model_fit.instance_parameters(params)}
rop    outp  vcc 50
ron    outn  vcc 50
cop    outp  0 20f
con    outn  0 20f
.control
pre_osdi {osdi}
""" + "\n".join(["set num_threads=1", f"tran 0.5p {stop:.6g} 0 1p", "linearize v(outp) v(outn)",
                 "wrdata model.txt v(outp) v(outn)", ".endc", ".end", ""])
    pnoise.run(deck, folder, ["model.txt"])
    time, (outp, outn) = readers.read_wrdata(folder / "model.txt", 2)
    return levels, model_fit.step_frequencies(time, outp, outn, edges + [stop], MODEL_WINDOW)


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


# ------------------------------------------------------------------ main
def main():
    corner = pnoise.corner_from_environment()
    vdd = corner_vdd()

    # operating voltages of the mirror's outputs: a first sweep on a guess, then the core's own
    guess = {"itaila": 0.3 * vdd, "itailb": 0.3 * vdd, "fap": 0.55 * vdd, "fan": 0.55 * vdd,
             "fbp": 0.55 * vdd, "fbn": 0.55 * vdd}
    first = control_sweep(corner, guess, "control_guess")
    levels, freqs, dc, ac, current, holds = core_run(corner, first)
    sweep = control_sweep(corner, holds, "control")
    say("control and core done")

    # fit
    params = {}
    steering, steering_error = model_fit.fit_steering(sweep)
    params |= steering
    follower, follower_error = model_fit.fit_follower(sweep)
    params |= follower
    core, core_residual = model_fit.fit_core(levels, freqs, params)
    params |= core
    params |= model_fit.fit_output(levels, dc, ac)
    vi_current = np.interp(levels, sweep.vctrl, sweep.supply)
    params |= model_fit.fit_supply(levels, current + vi_current - 2 * dc)
    params |= control_port(corner, holds)
    params["r_term"] = TERM_OHM

    # model's own run, then the transistors
    fine, fine_freqs = model_run(corner, params)
    gain, v17 = model_fit.gain_at(fine, fine_freqs, TARGET_HZ)
    params["vn_ctrl"] = control_noise(corner, holds, sweep, params, v17)
    circuit_levels, circuit_freqs = circuit_run(corner, sweep)
    model_freqs = np.interp(circuit_levels, fine, fine_freqs)
    error = model_fit.largest_error_pct(model_freqs, circuit_freqs)

    with open(corner.folder / "levels.csv", "w") as handle:
        handle.write("vctrl_v,circuit_ghz,model_ghz\n")
        for row in zip(circuit_levels, circuit_freqs, model_freqs):
            handle.write(f"{row[0]:.4f},{row[1] / 1e9:.5f},{row[2] / 1e9:.5f}\n")
    with open(corner.folder / "fine.csv", "w") as handle:
        handle.write("vctrl_v,model_ghz\n")
        for row in zip(fine, fine_freqs):
            handle.write(f"{row[0]:.4f},{row[1] / 1e9:.5f}\n")
    (corner.folder / "parameters.txt").write_text(model_fit.instance_parameters(params) + "\n")

    for index, (level, one, two) in enumerate(zip(circuit_levels, circuit_freqs, model_freqs)):
        print(f"circuit_{index:02d}_ghz = {one / 1e9:.4f}")
        print(f"model_{index:02d}_ghz = {two / 1e9:.4f}")
    print(f"steering_fit = {steering_error:.4f}")
    print(f"follower_fit_ma = {follower_error * 1e3:.4f}")
    print(f"core_fit_pct = {core_residual * 100:.3f}")
    print(f"model_fmin_ghz = {fine_freqs[0] / 1e9:.4f}")
    print(f"model_fmax_ghz = {fine_freqs[-1] / 1e9:.4f}")
    print(f"model_kvco_ghz_per_v = {gain / 1e9:.3f}")
    print(f"model_v17_v = {v17:.4f}")
    print(f"model_vn_ctrl_nv = {params['vn_ctrl'] * 1e9:.3f}")
    print(f"error_pct = {error:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (pnoise.SimulationFailed, pnoise.MeasurementFailed, model_fit.FitFailed,
            measure.NoOscillation, measure.BadInput) as error:
        sys.exit(f"model: {error}")
