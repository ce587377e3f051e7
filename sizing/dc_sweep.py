#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dc_sweep.py
# Bias, converter and mirror headroom against control voltage
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
import probes  # noqa: E402

TOP_NETS = {"GND": "0"}

CELLS = ["hyatune_vi", "hyatune_mirror", "hyatune_bias",
         "hyatune_core", "hyatune_driver", "hyatune"]
BLOCKS = {"xvi", "xmirror", "xbias"}
VCTRL = [0.0, 0.75, 1.5]
BIAS_NETS = ["vcas", "vcasf", "bdrv", "bvi", "ifloor", "ispan", "itail"]
VCE_MAX = 1.5

# Every npn13G2 below this collector-emitter voltage is flagged as close to saturation.
VCE_LOW = 0.3

# A MOS carrying less than this is reported as off, not as out of saturation.
MOS_OFF = 1e-6

BENCH = """
vcc   vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15
vin   vin  0 {vctrl}
rin   vin  vctrl 1k
xhy   vcc 0 vctrl ibias outp outn hyatune
rlp   outp vcc 50
rln   outn vcc 50
clp   outp 0 20f
cln   outn 0 20f
"""


# ------------------------------------------------------------------ deck
def volt(node):
    return "0" if node == "0" else f"$&v({node})"


def deck(corner, vctrl, devices):
    lines = ["* hyatune bias dc sweep", kit.header(corner), f".param vctrl={vctrl}"]
    lines += [(ROOT / "cells" / f"{name}.sp").read_text() for name in CELLS]
    lines += [BENCH, ".control", "op"]
    for path, nodes, model, _ in devices:
        if model == "npn13G2":
            lines.append(f"echo npn {path} {volt(nodes[0])} {volt(nodes[1])} {volt(nodes[2])}"
                         f" $&@q.{path}.qnpn13g2[ic]")
        elif model.startswith("sg13_hv_"):
            lines.append(f"echo mos {path} {volt(nodes[0])} {volt(nodes[1])} {volt(nodes[2])}"
                         f" $&@n.{path}.n{model}[vdss] $&@n.{path}.n{model}[ids]")
    lines.append("echo nodes " + " ".join(f"$&v(xhy.{net})" for net in BIAS_NETS))
    lines += ["echo supply $&i(vcc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point(job):
    corner, vctrl, devices, out = job
    folder = pathlib.Path(out) / f"{corner}_vctrl_{vctrl}"
    log = kit.run(deck(corner, vctrl, devices), folder, "dc")
    if "Transient op" in log:
        raise RuntimeError(f"operating point found only by ngspice's transient fallback in {folder}")
    blocks = {path: block for path, _, _, block in devices}
    npn, mos = [], []
    supply, nets = None, None
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "npn":
            vc, vb, ve, ic = map(float, words[2:6])
            npn.append((words[1], blocks[words[1]], vc - ve, vb - ve, ic))
        elif words[0] == "mos":
            vd, vg, vs, vdss, ids = map(float, words[2:7])
            mos.append((words[1], blocks[words[1]], abs(vd - vs), vdss, abs(ids)))
        elif words[0] == "supply":
            supply = -float(words[1])
        elif words[0] == "nodes":
            nets = dict(zip(BIAS_NETS, map(float, words[1:])))
    active = [d for d in devices if d[2] == "npn13G2" or d[2].startswith("sg13_hv_")]
    if supply is None or nets is None or len(npn) + len(mos) != len(active):
        raise RuntimeError(f"operating point incomplete in {folder}")
    nets["vcc"] = kit.CORNERS[corner][2]
    return corner, vctrl, npn, mos, supply, nets


# ------------------------------------------------------------------ report
def collector(npn, suffix):
    return sum(ic for path, _, _, _, ic in npn if re.search(suffix, path))


def report(corner, vctrl, npn, mos, supply, nets):
    tail = collector(npn, r"xmirror\.xqt[1-4]$")
    followers = (collector(npn, r"xmirror\.xqcp$"), collector(npn, r"xmirror\.xqcn$"))
    reference = collector(npn, r"xmirror\.xqa$")
    driver = collector(npn, r"xdriver\.xqt$")
    print(f"\n== {corner}  VCTRL {vctrl:.2f} V")
    print(f"   I_T {tail * 1e3:6.3f} mA   followers {followers[0] * 1e3:6.3f} {followers[1] * 1e3:6.3f} mA"
          f"   reference A {reference * 1e3:6.3f} mA   driver tail {driver * 1e3:6.3f} mA"
          f"   supply {supply * 1e3:6.2f} mA")
    tail_vce = [vce for path, _, vce, _, _ in npn if re.search(r"xmirror\.xqt[1-4]$", path)]
    print(f"   tail VCE {min(tail_vce):.3f} V   vcas VCC-{nets['vcc'] - nets['vcas']:.3f} V"
          f"   vcasf {nets['vcasf']:.3f} V (VCC-{nets['vcc'] - nets['vcasf']:.3f})   bdrv {nets['bdrv']:.3f} V"
          f"   bvi VCC-{nets['vcc'] - nets['bvi']:.3f} V   ifloor {nets['ifloor']:.3f} V"
          f"   ispan {nets['ispan']:.3f} V   itail {nets['itail']:.3f} V")

    print("   npn13G2                         block      VCE     VBE      IC (mA)")
    for path, block, vce, vbe, ic in sorted(npn, key=lambda row: row[2]):
        flag = " high" if vce > VCE_MAX else (" low" if vce < VCE_LOW else "")
        print(f"   {path:32s} {block:8s} {vce:7.3f} {vbe:7.3f} {ic * 1e3:9.4f}{flag}")

    print("   MOS                             block      VDS   VDSsat  margin   ID (mA)")
    for path, block, vds, vdss, ids in sorted(mos, key=lambda row: row[2] - row[3]):
        flag = " off" if ids < MOS_OFF else (" triode" if vds < vdss else "")
        print(f"   {path:32s} {block:8s} {vds:7.3f} {vdss:7.3f} {vds - vdss:7.3f} {ids * 1e3:9.4f}{flag}")
    return tail, followers


def main():
    parser = argparse.ArgumentParser(description="dc headroom of vi, bias and mirror under the core")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--vctrl", nargs="*", type=float, default=VCTRL)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/blocks/dc_sweep")
    args = parser.parse_args()

    devices = probes.kit_devices(instance="xhy", top_nets=TOP_NETS)
    jobs = [(c, v, devices, args.out) for c in args.corners for v in args.vctrl]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(point, jobs))

    summary, blocks = [], []
    for corner, vctrl, npn, mos, supply, nets in results:
        tail, followers = report(corner, vctrl, npn, mos, supply, nets)
        worst = max(npn, key=lambda row: row[2])
        summary.append((corner, vctrl, tail, followers, worst, supply))
        for block in sorted(BLOCKS):
            vce = [row for row in npn if row[1] == block]
            margin = [row for row in mos if row[1] == block and row[4] >= MOS_OFF]
            low = min(vce, key=lambda row: row[2]) if vce else None
            tight = min(margin, key=lambda row: row[2] - row[3]) if margin else None
            blocks.append((corner, vctrl, block, low, max(row[2] for row in vce) if vce else None, tight))

    print("\n== headroom of the three blocks: least VCE, largest VCE, least MOS VDS - VDSsat")
    print("   corner   VCTRL  block      VCE min (V)  device            VCE max (V)  margin (V)  device")
    for corner, vctrl, block, low, high, tight in blocks:
        low_text = f"{low[2]:8.3f}     {low[0].split('.')[-1]:16s}" if low else " " * 29
        high_text = f"{high:8.3f}" if high is not None else " " * 8
        tight_text = f"{tight[2] - tight[3]:9.3f}   {tight[0].split('.')[-1]}" if tight else ""
        print(f"   {corner:8s} {vctrl:5.2f}  {block:8s} {low_text}  {high_text}  {tight_text}")

    print("\n== summary: currents and the largest VCE of any npn13G2")
    print("   corner   VCTRL   I_T (mA)  I_fp (mA)  I_fn (mA)  VCE max (V)  device            supply (mA)")
    for corner, vctrl, tail, followers, worst, supply in summary:
        print(f"   {corner:8s} {vctrl:5.2f}  {tail * 1e3:8.3f}  {followers[0] * 1e3:9.3f}"
              f"  {followers[1] * 1e3:9.3f}  {worst[2]:11.3f}  {worst[0][4:]:16s}  {supply * 1e3:11.2f}")


if __name__ == "__main__":
    main()
