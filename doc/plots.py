#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py
# Datasheet curves from the last sign-off and sizing runs
# ------------------------------------------------------------------------------

"""Draws the datasheet's PNG curves from the run folders that
'signoff run signoff/hyatune.toml' and 'make tables' leave under build/."""

import argparse
import csv
import io
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hyatune import readers  # noqa: E402
from hyatune.measure import BadInput  # noqa: E402

SPEC      = ROOT / "build" / "signoff" / "hyatune" / "spec"
TABLE     = ROOT / "build" / "sizing" / "core" / "core_table.csv"
LIMITS    = ROOT / "signoff" / "hyatune.limits.toml"
DOC       = ROOT / "doc"
DPI       = 100
TABLE_DPI = 90                 # the core tables' picture as first drawn
ENDS      = ("0", "1.5")       # control ends of the osc, loop and startup benches
WINDOW    = 0.3e-9             # end of the osc run shown
COLORS    = ["C0", "C3", "C2", "C1", "C4"]
MARKS     = ["o", "s", "^", "v", "D"]


# ------------------------------------------------------------------ inputs
def limits():
    data = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in data["spec"]}

    def value(name, key):
        if name not in rows or key not in rows[name]:
            raise BadInput(f"{LIMITS}: no {key} in the row {name}")
        return float(rows[name][key])

    return {"corners":   [corner["name"] for corner in data["corner"]],
            "fmin":      value("fmin", "max"),
            "fmax":      value("fmax", "min"),
            "loop_gain": value("loop_gain", "min"),
            "startup":   value("startup", "max"),
            "noise":     value("phase_noise", "max")}


def logged(path, names=None):
    """The `name = number` lines of a bench log, all of `names` required."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadInput(f"{path}: no such file") from None
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+) = (-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text, re.M)}
    for name in names or ():
        if name not in found:
            raise BadInput(f"{path}: no line {name}")
    return found


def present(paths, corner, partial):
    """Whether every file of one corner exists; with --partial a missing one skips the corner."""
    for path in paths:
        if not path.is_file():
            if not partial:
                raise BadInput(f"{path}: no such file")
            print(f"plots: warning: {path} is missing, {corner} left out", file=sys.stderr)
            return False
    return True


def style(corner, corners):
    index = corners.index(corner) % len(COLORS)
    return COLORS[index], MARKS[index]


def tidy(axis, **legend):
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, **legend)


def headroom(axis, share=0.35):
    """Room above the curves for a legend over a waveform that fills its box."""
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + share * (high - low))


def save(fig, path, dpi, palette=True):
    """PNG with a small palette, which keeps dense waveforms under about 100 kB."""
    if not palette:
        fig.savefig(path, dpi=dpi)
        return
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=dpi, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=128, method=Image.Quantize.FASTOCTREE, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


# ------------------------------------------------------------------ frequency
def frequency_against_control(model, limit, partial):
    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    left.axhspan(limit["fmin"], limit["fmax"], color="0.88")
    drawn = 0
    for corner in limit["corners"]:
        levels_csv, fine_csv = model / corner / "levels.csv", model / corner / "fine.csv"
        if not present((levels_csv, fine_csv), corner, partial):
            continue
        levels, circuit, _ = readers.read_csv(levels_csv, 3)
        fine, freq = readers.read_csv(fine_csv, 2)
        color, mark = style(corner, limit["corners"])
        left.plot(fine, freq, color=color, linewidth=1.2, label=corner)
        left.plot(levels, circuit, color=color, marker=mark, markersize=5, linestyle="none",
                  markerfacecolor="none")
        right.plot(fine, np.gradient(freq, fine), color=color, linewidth=1.2, label=corner)
        drawn += 1
    if drawn == 0:
        raise BadInput(f"{model}: no corner holds levels.csv and fine.csv")

    proxies = [Line2D([], [], color="0.3", marker="o", markerfacecolor="none", linestyle="none",
                      label="transistor circuit"),
               Line2D([], [], color="0.3", label="Verilog-A model"),
               plt.Rectangle((0, 0), 1, 1, color="0.88",
                             label=f"{limit['fmin']:g} to {limit['fmax']:g} GHz")]
    handles, _ = left.get_legend_handles_labels()
    left.legend(handles=handles + proxies, fontsize=8, loc="upper left")
    left.grid(True, alpha=0.3)
    left.set_xlabel("VCTRL (V)")
    left.set_ylabel("frequency (GHz)")
    left.set_title("oscillation frequency")
    right.set_xlabel("VCTRL (V)")
    right.set_ylabel("tuning gain (GHz/V)")
    right.set_title("tuning gain of the model")
    tidy(right)
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ loop
def loop_gain(spec, limit):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for level, color in zip(ENDS, ("C0", "C3")):
        folder = spec / "loop" / f"tt_vctrl_{level}"
        freq, (magnitude, phase) = readers.read_wrdata(folder / "loop.txt", 2)
        crossing = logged(folder / "post.log", ("f180_ghz", "gain_180"))
        keep = freq >= 1e9
        top.loglog(freq[keep] / 1e9, magnitude[keep], color=color, label=f"VCTRL {level} V")
        bottom.semilogx(freq[keep] / 1e9, phase[keep] - phase[0], color=color, label=f"VCTRL {level} V")
        top.plot(crossing["f180_ghz"], crossing["gain_180"], color=color, marker="o", linestyle="none",
                 label=f"{crossing['gain_180']:.2f} V/V at {crossing['f180_ghz']:.2f} GHz")
        bottom.plot(crossing["f180_ghz"], -180.0, color=color, marker="o", linestyle="none")

    top.axhline(limit["loop_gain"], color="0.4", linestyle="--", linewidth=0.8,
                label=f"{limit['loop_gain']:g} V/V least at 180 degrees")
    bottom.axhline(-180.0, color="0.4", linestyle="--", linewidth=0.8, label="180 degrees")
    top.set_ylabel("loop gain (V/V)")
    bottom.set_ylabel("phase from DC (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title("open loop at tt, loaded by its own input and the driver")
    tidy(top)
    tidy(bottom)
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ start-up
def startup(spec, limit):
    fig, axes = plt.subplots(2, 2, figsize=(10, 5.5), sharex=True, sharey="row")
    for column, level in enumerate(ENDS):
        folder = spec / "startup" / f"tt_vctrl_{level}"
        time, (outp, outn, _, _, vctrl, source) = readers.read_wrdata(folder / "startup.txt", 6)
        t90 = logged(folder / "post.log", ("t90_ns",))["t90_ns"]
        top, bottom = axes[0, column], axes[1, column]
        top.plot(time * 1e9, outp - outn, color="C0", linewidth=0.4, label="OUTP - OUTN")
        top.axvline(t90, color="C3", linestyle=":", linewidth=1.0, label=f"90% at {t90:.2f} ns")
        top.axvline(limit["startup"], color="0.4", linestyle="--", linewidth=0.8,
                    label=f"limit {limit['startup']:g} ns")
        bottom.plot(time * 1e9, vctrl, color="C2", linewidth=0.8, label="VCTRL pin")
        bottom.plot(time * 1e9, source, color="0.4", linestyle="--", linewidth=0.8,
                    label="source behind 1 kOhm")
        top.set_title(f"tt, VCTRL {level} V, 100 ps supply ramp")
        bottom.set_xlabel("time (ns)")
        tidy(bottom)
    headroom(axes[0, 0], 0.5)
    for top in axes[0]:
        tidy(top, loc="upper center", ncol=3)
    axes[0, 0].set_ylabel("differential output (V)")
    axes[1, 0].set_ylabel("VCTRL (V)")
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ outputs
def outputs(spec):
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.5), sharey=True)
    for axis, level in zip(axes, ENDS):
        folder = spec / "osc" / f"tt_vctrl_{level}"
        time, (outp, outn, _, _) = readers.read_wrdata(folder / "osc.txt", 4)
        freq = logged(folder / "post.log", ("freq_ghz",))["freq_ghz"]
        keep = time >= time[-1] - WINDOW
        axis.plot(time[keep] * 1e9, outp[keep], color="C0", label="OUTP")
        axis.plot(time[keep] * 1e9, outn[keep], color="C3", label="OUTN")
        axis.set_title(f"tt, VCTRL {level} V, {freq:.2f} GHz")
        axis.set_xlabel("time (ns)")
    headroom(axes[0])
    for axis in axes:
        tidy(axis, loc="upper right", ncol=2)
    axes[0].set_ylabel("output into 50 Ohm (V)")
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ phase noise
def phase_noise(spec, limit, partial):
    fig, axis = plt.subplots(figsize=(7.5, 6))
    names = None
    corners = [corner for corner in limit["corners"]
               if present((spec / "pnoise" / corner / "command.log",), corner, partial)]
    if not corners:
        raise BadInput(f"{spec / 'pnoise'}: no corner holds command.log")
    for index, corner in enumerate(corners):
        path = spec / "pnoise" / corner / "command.log"
        found = {name: value for name, value in logged(path).items()
                 if name.startswith("l1m_") and name.endswith("_dbc")}
        if names is None:
            names = list(found)
        if not names or set(found) != set(names):
            raise BadInput(f"{path}: its l1m_*_dbc lines differ from {corners[0]}'s")
        offset = 0.12 * (index - (len(corners) - 1) / 2)
        color, mark = style(corner, limit["corners"])
        axis.plot([found[name] for name in names], np.arange(len(names)) + offset,
                  color=color, marker=mark, markersize=5, linestyle="none", label=corner)

    labels = [name.removeprefix("l1m").removesuffix("_dbc").replace("_", " ").strip() or "total"
              for name in names]
    axis.axvline(limit["noise"], color="0.4", linestyle="--", linewidth=0.8,
                 label=f"limit on the total, {limit['noise']:g} dBc/Hz")
    axis.set_yticks(np.arange(len(names)), labels)
    axis.invert_yaxis()
    axis.set_xlabel("phase noise at 1 MHz offset (dBc/Hz)")
    axis.set_title("phase-noise contributions at 17 GHz")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ core tables
def core_tables(limit):
    rows = list(csv.DictReader(TABLE.open()))
    fig, axis = plt.subplots(figsize=(6, 4))
    for corner in limit["corners"]:
        points = sorted((float(r["share"]), float(r["fosc_ghz"])) for r in rows
                        if r["corner"] == corner and float(r["fosc_ghz"]) > 0)
        if not points:
            print(f"plots: {TABLE} holds no point at {corner}, left out", file=sys.stderr)
            continue
        axis.plot(*zip(*points), marker="o", markersize=3, label=corner)
    band = f"{limit['fmin']:g} to {limit['fmax']:g} GHz"
    axis.axhspan(limit["fmin"], limit["fmax"], color="0.9", label=band)
    axis.set_xlabel("share of the tail in pair A")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("core tables, bench currents, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    return fig


# ------------------------------------------------------------------ main
def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the last sign-off run")
    parser.add_argument("--spec", type=pathlib.Path, default=SPEC, help="sign-off spec folder")
    parser.add_argument("--model", type=pathlib.Path, help="model bench folder, SPEC/model by default")
    parser.add_argument("--out", type=pathlib.Path, default=DOC, help="folder for the PNGs")
    parser.add_argument("--partial", action="store_true", help="skip a missing corner, development only")
    args = parser.parse_args()
    model = args.model or args.spec / "model"

    # partial sets stay out of doc/
    if args.partial and args.out.resolve() == DOC:
        sys.exit("plots: --partial needs an --out folder other than doc/")

    limit = limits()
    figures = {"frequency_vs_control.png": frequency_against_control(model, limit, args.partial),
               "loop_gain.png":            loop_gain(args.spec, limit),
               "startup.png":              startup(args.spec, limit),
               "outputs.png":              outputs(args.spec),
               "phase_noise.png":          phase_noise(args.spec, limit, args.partial),
               "core_tables.png":          core_tables(limit)}

    args.out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        if name == "core_tables.png":
            save(fig, args.out / name, TABLE_DPI, palette=False)
        else:
            save(fig, args.out / name, DPI)
        plt.close(fig)
        print(f"plots: wrote {args.out / name}")


if __name__ == "__main__":
    try:
        main()
    except (BadInput, FileNotFoundError) as error:
        sys.exit(f"plots: {error}")
