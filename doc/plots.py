#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py
# Datasheet curves from the last sign-off and sizing runs
# ------------------------------------------------------------------------------

"""Draws the datasheet's PNG curves. The inputs are the run folders that
'signoff run signoff/hyatune.toml' and 'make tables' leave under build/."""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hyatune import readers  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "hyatune" / "spec"
TABLE = ROOT / "build" / "sizing" / "core" / "core_table.csv"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
OUT = ROOT / "doc"


def figure_values(path, pattern):
    text = path.read_text()
    return [float(value) for value in re.findall(pattern, text, re.M)]


def finish(fig, axis, xlabel, title, name):
    axis.axhspan(16.0, 18.0, color="0.9", label="16 to 18 GHz")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=90)


# ------------------------------------------------------------------ curves
def frequency_against_control():
    fig, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        log = SPEC / "sweep" / corner / "post.log"
        freqs = figure_values(log, r"^freq_\d+_ghz = (\S+)")
        levels = figure_values(log, r"^vctrl_\d+_v = (\S+)")
        if len(freqs) != 11 or len(levels) != 11:
            sys.exit(f"plots: {log} holds {len(freqs)} frequencies")
        axis.plot(levels, freqs, marker="o", markersize=3, label=corner)
    finish(fig, axis, "VCTRL (V)", "sweep bench, core and mirror extracted", "frequency_vs_control.png")


def loop_gain():
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for level in ("0", "1.5"):
        path = SPEC / "loop" / f"tt_vctrl_{level}" / "loop.txt"
        freq, (magnitude, phase) = readers.read_wrdata(path, 2)
        keep = freq >= 1e9
        top.semilogx(freq[keep] / 1e9, magnitude[keep], label=f"VCTRL {level} V")
        bottom.semilogx(freq[keep] / 1e9, phase[keep] - phase[0], label=f"VCTRL {level} V")
    top.axhline(2.0, color="0.5", linestyle="--", linewidth=0.8)
    bottom.axhline(-180.0, color="0.5", linestyle="--", linewidth=0.8)
    top.set_ylabel("loop gain (V/V)")
    bottom.set_ylabel("phase turn (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title("loop bench at tt, core and mirror extracted")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "loop_gain_tt.png", dpi=90)


def core_tables():
    rows = list(csv.DictReader(TABLE.open()))
    fig, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = sorted((float(r["share"]), float(r["fosc_ghz"])) for r in rows
                        if r["corner"] == corner and float(r["fosc_ghz"]) > 0)
        if not points:
            print(f"plots: {TABLE} holds no point at {corner}, left out", file=sys.stderr)
            continue
        axis.plot(*zip(*points), marker="o", markersize=3, label=corner)
    finish(fig, axis, "share of the tail in pair A", "core tables, bench currents, extracted core",
           "core_tables.png")


if __name__ == "__main__":
    frequency_against_control()
    loop_gain()
    core_tables()
