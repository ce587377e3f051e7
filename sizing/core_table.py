#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_table.py
# Two-path core against pair A's share of the tail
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

# bench currents along the plan's path, at 27 C
TAIL_MA     = 4.0           # PTAT total, pair A plus pair B
FLOOR_MA    = 0.63          # PTAT follower floor
SPAN_MA     = 2.14          # follower span, rises with pair A's share
SHARES      = sorted({round(0.05 * step, 2) for step in range(21)} | {0.02, 0.98})

STOP        = 10e-9
WINDOW      = 3e-9
CORE_PORTS  = "vcas itaila itailb inpa inna inpb innb fap fan fbp fbn ccp ccn colp coln"


# ------------------------------------------------------------------ decks
def cells(folder):
    return "".join((folder / f"{name}.sp").read_text() + "\n"
                   for name in ("hyatune_core", "hyatune_driver", "hyatune_bias"))


def currents(corner, share, scale):
    """Tail A, tail B and each follower sink in mA at the corner's temperature."""
    ptat = (kit.CORNERS[corner][3] + 273.15) / 300.15
    total = scale["tail"] * ptat
    follower = scale["floor"] * ptat + scale["span"] * share
    return share * total, (1 - share) * total, follower


def instance(name, suffix, corner, share, scale, closed):
    """One core with its bench currents and a driver on its collectors."""
    ia, ib, follower = currents(corner, share, scale)
    nets = {net: f"{net}{suffix}" for net in CORE_PORTS.split()}
    if closed:
        nets |= {"inpa": nets["fap"], "inna": nets["fan"], "inpb": nets["fbp"], "innb": nets["fbn"]}
    lines = [f"x{name} vcc 0 " + " ".join(nets[net] for net in CORE_PORTS.split()) + " hyatune_core",
             f"ita{suffix} {nets['itaila']} 0 {ia:.6f}m",
             f"itb{suffix} {nets['itailb']} 0 {ib:.6f}m"]
    for net in ("fap", "fan", "fbp", "fbn"):
        lines.append(f"i{net}{suffix} {nets[net]} 0 {follower:.6f}m")
    lines += [f"xd{suffix} vcc 0 {nets['colp']} {nets['coln']} bdrv{suffix} outp{suffix} outn{suffix} hyatune_driver",
              f"rop{suffix} outp{suffix} vcc 50", f"ron{suffix} outn{suffix} vcc 50",
              f"bib{suffix} 0 ibias{suffix} i = 100u*(temper+273.15)/300.15",
              f"xb{suffix} vcc 0 ibias{suffix} vbp{suffix} vbf{suffix} vnf{suffix} ifloor{suffix} bdrv{suffix} "
              f"vcas{suffix} vcasf{suffix} hyatune_bias"]
    return "\n".join(lines), nets


def common(corner):
    # Each core has its own bias cell for vcas and the driver's tail. An npn13G2 diode fed
    # 1 mA stood in for the bias cell at first and left the AC loop with no operating point
    # at ff_hot.
    return "vcc   vcc  0 {vdd}"


def tran_deck(corner, share, scale, folder):
    core, nets = instance("c", "", corner, share, scale, closed=True)
    return "\n".join([
        "* two-path core, closed loop", kit.header(corner), cells(folder), common(corner), core,
        "vjp   ccp colp 0", "vjn   ccn coln 0",
        "ikick 0 fap pulse(0 20u 0 10p 10p 20p 1)",
        ".options {options}",
        f".tran 0.5p {STOP:g} 0 1p",
        ".control", "run", "linearize v(colp) v(coln)", "let vd = v(colp) - v(coln)",
        "wrdata tran.txt vd", ".endc", ".end"]) + "\n"


def loop_deck(corner, share, scale, folder):
    # The loop is opened at the cascode collectors. The main core's collectors are
    # driven at their own DC level plus the test signal; its cascodes feed a
    # replica core and driver, biased alike, whose collectors carry the returned signal.
    main, _ = instance("c", "", corner, share, scale, closed=True)
    replica, rnets = instance("r", "r", corner, share, scale, closed=True)
    return "\n".join([
        "* two-path core, loop opened at the cascode collectors", kit.header(corner), cells(folder),
        common(corner), main, replica,
        "vjp   ccp colpr 0", "vjn   ccn colnr 0",
        "rdcr  ccpr vcc 130", "rdcn  ccnr vcc 130",
        "rlpp  colpr dcp 1meg", "clpp  dcp 0 1", "rlpn  colnr dcn 1meg", "clpn  dcn 0 1",
        "vsp   tp 0 dc 0 ac 0.5", "vsn   tn 0 dc 0 ac -0.5",
        "ep    colp tp dcp 0 1", "en    coln tn dcn 0 1",
        ".options {options}",
        ".control", "ac dec 50 1e6 200e9",
        "let loopgain = (v(colpr) - v(colnr)) / (v(colp) - v(coln))",
        "let mag = abs(loopgain)", "let phase = unwrap(ph(loopgain)) * 180 / pi",
        "wrdata loop.txt mag phase", ".endc", ".end"]) + "\n"


# ------------------------------------------------------------------ one point
# The balanced loop has no unique operating point, and the default solver stalls
# at some corners; these options are tried in turn.
OPERATING_POINT = ["rshunt=1e12", "srcsteps=100 noopiter", "rshunt=1e10"]


def run(deck, folder, name):
    for options in OPERATING_POINT:
        try:
            return kit.run(deck.replace("{options}", options), folder, name)
        except RuntimeError as error:
            failure = error
    raise failure


def point(job):
    corner, share, scale, cells_folder, out = job
    folder = pathlib.Path(out) / f"{corner}_s{share:.2f}"
    # A loop whose operating point no option finds is kept in the table as failed
    # (gain 0), so that one point does not lose the rest.
    try:
        run(loop_deck(corner, share, scale, cells_folder), folder, "loop")
        data = np.loadtxt(folder / "loop.txt")
        crossing = measure.crossing_180(data[:, 0], data[:, 1], data[:, 3])
    except RuntimeError as error:
        print(f"core_table: {corner} s {share}: {error}", file=sys.stderr)
        crossing = None
    run(tran_deck(corner, share, scale, cells_folder), folder, "tran")
    wave = np.loadtxt(folder / "tran.txt")
    try:
        freq = measure.frequency(wave[:, 0], wave[:, 1], start=STOP - WINDOW)
        swing = measure.amplitude(wave[:, 0], wave[:, 1], start=STOP - WINDOW)
    except measure.NoOscillation:
        freq, swing = 0.0, 0.0
    ia, ib, follower = currents(corner, share, scale)
    return dict(corner=corner, share=share, tail_a_ma=round(ia, 3), tail_b_ma=round(ib, 3),
                follower_ma=round(follower, 3),
                f180_ghz=round(crossing.freq / 1e9, 2) if crossing else 0.0,
                gain_180=round(crossing.gain, 3) if crossing else 0.0,
                fosc_ghz=round(freq / 1e9, 3), swing_v=round(swing, 3))


def main():
    parser = argparse.ArgumentParser(description="two-path core against pair A's share")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--shares", nargs="*", type=float, default=SHARES)
    parser.add_argument("--tail", type=float, default=TAIL_MA)
    parser.add_argument("--floor", type=float, default=FLOOR_MA)
    parser.add_argument("--span", type=float, default=SPAN_MA)
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the core and driver")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/sizing/core")
    parser.add_argument("--doc", help="also write the tables as reStructuredText here")
    parser.add_argument("--view", default="schematic", help="what the core netlist is, for the document")
    args = parser.parse_args()

    scale = {"tail": args.tail, "floor": args.floor, "span": args.span}
    jobs = [(corner, share, scale, pathlib.Path(args.cells), args.out) for corner in args.corners for share in args.shares]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(point, jobs))

    out = pathlib.Path(args.out)
    with open(out / "core_table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(",".join(str(value) for value in row.values()))
    if args.doc:
        write_doc(rows, scale, pathlib.Path(args.doc), args.view)


# ------------------------------------------------------------------ document
def write_doc(rows, scale, path, view):
    lines = [
        ".. Generated by sizing/core_table.py (make tables); do not edit.",
        "",
        "Core tables",
        "===========",
        "",
        f"The {view} two-path core is loaded by the schematic driver, biased by the schematic bias cell and fed by bench",
        f"currents along the plan's path: a PTAT tail of {scale['tail']} mA at 27 C split between",
        f"pair A (share s) and pair B, and four follower sinks at a PTAT floor of {scale['floor']} mA",
        f"at 27 C plus {scale['span']} mA times s. Each point is one AC run of the loop opened at",
        "the cascode collectors (a replica core and driver load them) and one 10 ns",
        "closed-loop transient. f180 and gain_180 are the small-signal crossing, f_osc and",
        "swing the frequency and half the differential collector swing over the last 3 ns",
        "(0 where the loop did not oscillate).",
        "",
    ]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        lines += [corner, "-" * len(corner), "",
                  ".. csv-table::",
                  "   :header: s, tail A (mA), tail B (mA), follower (mA), f180 (GHz), gain_180, "
                  "f_osc (GHz), swing (V)",
                  ""]
        for row in rows:
            if row["corner"] == corner:
                lines.append("   " + ", ".join(str(row[key]) for key in
                             ("share", "tail_a_ma", "tail_b_ma", "follower_ma", "f180_ghz", "gain_180",
                              "fosc_ghz", "swing_v")))
        lines.append("")
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
