#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_table.py
# Core frequency and loop gain against bench currents
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from hyatune import measure  # noqa: E402

TAIL_MA = [3.6, 4.0, 4.5, 5.0]
FOLLOWER_MA = [0.25, 0.35, 0.5, 1.0, 1.5, 2.0, 2.5]
DRIVER_MA = 10.0


# ------------------------------------------------------------------ decks
def cells():
    text = ""
    for name in ("hyatune_core", "hyatune_driver"):
        text += (ROOT / "cells" / f"{name}.sp").read_text() + "\n"
    return text


def fixture(itail, ifollower):
    # bench currents stand in for the mirror, an npn13G2 diode at 1/10 feeds the driver tail
    return f"""
vcc   vcc  0 {{vdd}}
vcas  vcas 0 {{vdd-0.23}}
itail tail 0 {itail}m
if1   fop  0 {ifollower}m
if2   fon  0 {ifollower}m
ibd   vcc  bdrv {DRIVER_MA / 10}m
xqbd  bdrv bdrv ebd 0 npn13G2 Nx=1
xrbd  ebd  0 0 rppd w=10u l=13.3u
xd    vcc 0 colp coln bdrv outp outn hyatune_driver
rop   outp vcc 50
ron   outn vcc 50
"""


def loop_deck(corner, itail, ifollower):
    # loop opened at the pair inputs; a replica core, biased alike, loads the followers
    return "\n".join([
        "* core loop gain", kit.header(corner), cells(), fixture(itail, ifollower),
        "xc    vcc 0 vcas tail inp inn fop fon colp coln hyatune_core",
        "xr    vcc 0 vcas rtail fop fon rfp rfn rcp rcn hyatune_core",
        f"irt   rtail 0 {itail}m",
        f"irf1  rfp 0 {ifollower}m",
        f"irf2  rfn 0 {ifollower}m",
        "xdr   vcc 0 rcp rcn bdrv rop ron hyatune_driver",
        "rrop  rop vcc 50",
        "rron  ron vcc 50",
        "lrp   rfp rfp2 1k",
        "lrn   rfn rfn2 1k",
        "crp   rfp2 0 1",
        "crn   rfn2 0 1",
        "lp    fop inp 1k",
        "ln    fon inn 1k",
        "vsp   sp 0 dc 0 ac 0.5",
        "vsn   sn 0 dc 0 ac -0.5",
        "csp   sp inp 1",
        "csn   sn inn 1",
        ".control",
        "ac dec 50 1e6 200e9",
        "let loopgain = (v(fop) - v(fon)) / (v(inp) - v(inn))",
        "let mag = abs(loopgain)",
        "let phase = unwrap(ph(loopgain)) * 180 / pi",
        "wrdata loop.txt mag phase",
        ".endc",
        ".end",
    ]) + "\n"


def tran_deck(corner, itail, ifollower):
    return "\n".join([
        "* core closed loop", kit.header(corner), cells(), fixture(itail, ifollower),
        "xc    vcc 0 vcas tail fop fon fop fon colp coln hyatune_core",
        "ikick 0 fop pulse(0 20u 0 10p 10p 20p 1)",
        ".tran 0.5p 6n 0 1p",
        ".control",
        "run",
        "linearize v(colp) v(coln)",
        "let vd = v(colp) - v(coln)",
        "wrdata tran.txt vd",
        ".endc",
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------ one point
def point(job):
    corner, itail, ifollower, out = job
    folder = pathlib.Path(out) / f"{corner}_t{itail}_f{ifollower}"
    kit.run(loop_deck(corner, itail, ifollower), folder, "loop")
    data = np.loadtxt(folder / "loop.txt")
    crossing = measure.crossing_180(data[:, 0], data[:, 1], data[:, 3])
    kit.run(tran_deck(corner, itail, ifollower), folder, "tran")
    wave = np.loadtxt(folder / "tran.txt")
    try:
        freq = measure.frequency(wave[:, 0], wave[:, 1], start=4e-9)
        amp = measure.amplitude(wave[:, 0], wave[:, 1], start=4e-9)
    except measure.NoOscillation:
        freq, amp = 0.0, 0.0
    return dict(corner=corner, tail_ma=itail, follower_ma=ifollower,
                a0=round(float(data[0, 1]), 2),
                f180_ghz=round(crossing.freq / 1e9, 2) if crossing else 0.0,
                gain_180=round(crossing.gain, 3) if crossing else 0.0,
                fosc_ghz=round(freq / 1e9, 2), amp_v=round(amp, 3))


def main():
    parser = argparse.ArgumentParser(description="core tables against bench currents")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/sizing/core")
    parser.add_argument("--doc", help="also write the tables as reStructuredText here")
    args = parser.parse_args()

    jobs = [(c, t, f, args.out) for c in args.corners for t in TAIL_MA for f in FOLLOWER_MA]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(point, jobs))

    out = pathlib.Path(args.out)
    with open(out / "core_table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(str(v) for v in row.values()))
    if args.doc:
        write_doc(rows, pathlib.Path(args.doc))


# ------------------------------------------------------------------ document
def write_doc(rows, path):
    lines = [
        ".. Generated by sizing/core_table.py (make tables); do not edit.",
        "",
        "Core tables",
        "===========",
        "",
        "Schematic core loaded by the driver's input, bench currents (no PTAT scaling),",
        "each figure from one AC loop run and one 6 ns closed-loop transient per point.",
        "A0 is the open-loop gain at 1 MHz, f180 and gain_180 the small-signal crossing,",
        "f_osc and amp_v the frequency and half the peak-to-peak collector swing",
        "over the last 2 ns (0 where the loop did not oscillate).",
        "",
    ]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        lines += [corner, "-" * len(corner), "",
                  ".. csv-table::",
                  "   :header: tail (mA), follower (mA), A0, f180 (GHz), gain_180, f_osc (GHz), amp (V)",
                  ""]
        for row in rows:
            if row["corner"] == corner:
                lines.append("   " + ", ".join(str(row[key]) for key in
                             ("tail_ma", "follower_ma", "a0", "f180_ghz", "gain_180", "fosc_ghz", "amp_v")))
        lines.append("")
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
