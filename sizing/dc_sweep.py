#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dc_sweep.py
# Tail split, follower sinks and headroom against control
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
import probes  # noqa: E402

CELLS = ["hyatune_vi", "hyatune_mirror", "hyatune_bias", "hyatune_core", "hyatune_driver", "hyatune"]
BLOCKS = ("xvi", "xmirror", "xbias")
STEP = 0.05
POINTS = 31
PRINT_EVERY = 3

# blocks whose supply current is reported, on their own supply net
SUPPLIED = ("xvi", "xbias")

# input capacitance of VCTRL from an AC run at these points
CAP_POINTS = (0.0, 0.75, 1.5)
CAP_FREQUENCY = 10e6

# tail total at 27 C, PTAT
TAIL_MA = 4.0

# share crossings that define the full scale in volts
SHARE_LOW, SHARE_HIGH = 0.02, 0.98

# A MOS below this current is off and has no headroom to report.
MOS_OFF = 1e-6

BENCH = """
vcc    vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15
vctl   ctl  0 0
rctl   ctl  vctrl 1k
xdut   vcc 0 vctrl ibias outp outn hyatune
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f
"""


# ------------------------------------------------------------------ cells
def cell_texts(folder):
    """Cell netlists, those in `folder` taking precedence over the project's."""
    texts = {}
    for name in CELLS:
        path = pathlib.Path(folder, f"{name}.sp") if folder else None
        texts[name] = (path if path and path.exists() else ROOT / "cells" / f"{name}.sp").read_text()
    return texts


def split_supply(parent):
    """Parent with each reported block on its own supply net behind a 0 V source."""
    lines = []
    for line in parent.splitlines():
        words = line.split()
        if words and words[0] in SUPPLIED and words[1] == "VCC":
            line = line.replace("VCC", f"vcc_{words[0]}", 1)
        if words and words[0].lower() == ".ends":
            lines += [f"vsup_{block} VCC vcc_{block} 0" for block in SUPPLIED]
        lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------ devices
def devices(folder=None):
    """npn13G2 and MOS of the three blocks and the driver tail, by role."""
    subckts = probes.read_subckts(probes.cell_paths(extra=folder)) if folder else None
    found = probes.kit_devices(top_nets=probes.TOP_NETS, subckts=subckts)
    top = lambda net: f"{probes.INSTANCE}.{net}"   # noqa: E731
    npn = [(p, n) for p, n, m, b in found if m == "npn13G2"]
    roles = {
        "tail_a": [p for p, n in npn if n[0] == top("itaila")],
        "tail_b": [p for p, n in npn if n[0] == top("itailb")],
        "sinks": [p for p, n in npn if n[0] in {top(x) for x in ("fap", "fan", "fbp", "fbn")}
                  and p.startswith(top("xmirror"))],
        "references": [p for p, n in npn if p.startswith(top("xmirror")) and n[0] == n[1]],
        "driver": [p for p, n in npn if p.startswith(top("xdriver")) and n[1] == top("bdrv")],
    }
    for role, paths in roles.items():
        if not paths:
            raise RuntimeError(f"no device found for the role {role}")
    blocks = {b: [(p, n, m) for p, n, m, blk in found if blk == b and (m == "npn13G2" or m.startswith("sg13_hv_"))]
              for b in BLOCKS}
    return roles, blocks


# ------------------------------------------------------------------ deck
def collector(path):
    """Collector current of an npn13G2 instance, on the schematic."""
    return f"@q.{path}.qnpn13G2[ic]"


def node(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def deck(corner, roles, blocks, folder=None):
    vectors = {"supply": "-i(vcc)"}
    vectors |= {f"supply:{block}": f"i(v.{probes.INSTANCE}.vsup_{block})" for block in SUPPLIED}
    for role, paths in roles.items():
        for path in paths:
            vectors[f"{role}:{path}"] = collector(path)
    for block, items in blocks.items():
        for path, nets, model in items:
            if model == "npn13G2":
                vectors[f"vce:{block}:{path}"] = f"{node(nets[0])} - {node(nets[2])}"
            else:
                inner = f"@n.{path}.n{model}"
                vectors[f"vds:{block}:{path}"] = f"abs({node(nets[0])} - {node(nets[2])})"
                vectors[f"vdss:{block}:{path}"] = f"abs({inner}[vdss])"
                vectors[f"ids:{block}:{path}"] = f"abs({inner}[ids])"
    saves = sorted({s for v in vectors.values() for s in re.findall(r"@[\w.]+\[\w+\]", v)})
    lines = ["* dc sweep of the control path", kit.header(corner)]
    texts = cell_texts(folder)
    texts["hyatune"] = split_supply(texts["hyatune"])
    lines += list(texts.values())
    lines += [BENCH, ".options reltol=1e-4", ".control", "save all " + " ".join(saves),
              f"dc vctl 0 {STEP * (POINTS - 1):.2f} {STEP}"]
    names = list(vectors)
    for k, name in enumerate(names):
        lines.append(f"let p{k} = {vectors[name]}")
    lines.append("wrdata sweep.txt " + " ".join(f"p{k}" for k in range(len(names))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def capacitance_deck(corner, vctrl, folder=None):
    """VCTRL driven through its 1 kOhm source; the input admittance gives C."""
    bench = BENCH.replace("vctl   ctl  0 0", f"vctl   ctl  0 dc {vctrl} ac 1")
    lines = ["* input capacitance of VCTRL", kit.header(corner)]
    lines += list(cell_texts(folder).values())
    lines += [bench, ".options reltol=1e-4", ".control",
              f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              "let admittance = (v(ctl) - v(vctrl)) / 1k / v(vctrl)",
              "let cin = imag(admittance) / (2 * pi * frequency)",
              "print cin", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    corner, out, cells = job
    roles, blocks = devices(cells)
    text, names = deck(corner, roles, blocks, cells)
    folder = pathlib.Path(out) / corner
    kit.run(text, folder, "sweep")
    capacitance = {}
    for vctrl in CAP_POINTS:
        log = kit.run(capacitance_deck(corner, vctrl, cells), folder, f"cin_{vctrl:g}")
        found = re.findall(r"^cin\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not found:
            raise RuntimeError(f"{corner}: no input capacitance at VCTRL {vctrl} V")
        capacitance[vctrl] = float(found[-1])
    raw = np.atleast_2d(np.loadtxt(folder / "sweep.txt"))
    if raw.shape != (POINTS, 2 * len(names)):
        raise RuntimeError(f"{corner}: sweep holds {raw.shape}, expected {(POINTS, 2 * len(names))}")
    vctrl = raw[:, 0]
    data = dict(zip(names, raw[:, 1::2].T))
    return corner, vctrl, data, roles, blocks, capacitance


# ------------------------------------------------------------------ report
def crossing(v, share, level):
    above = np.nonzero(share >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    i = above[0]
    return v[i - 1] + (level - share[i - 1]) * (v[i] - v[i - 1]) / (share[i] - share[i - 1])


def total(data, role, paths):
    return sum(data[f"{role}:{p}"] for p in paths)


def report(corner, vctrl, data, roles, blocks, capacitance):
    ptat = TAIL_MA * 1e-3 * (kit.CORNERS[corner][3] + 273.15) / 300.15
    ia = total(data, "tail_a", roles["tail_a"])
    ib = total(data, "tail_b", roles["tail_b"])
    share = ia / (ia + ib)
    ratio = (ia + ib) / ptat
    sinks = np.array([data[f"sinks:{p}"] for p in roles["sinks"]])
    refs = {p.split(".")[-1]: data[f"references:{p}"] for p in roles["references"]}
    driver = total(data, "driver", roles["driver"])

    least = {}
    for block, items in blocks.items():
        vce = [data[f"vce:{block}:{p}"] for p, _, m in items if m == "npn13G2"]
        least[f"{block} VCE"] = np.min(vce, axis=0) if vce else np.full(POINTS, np.nan)
        margins = []
        for p, _, m in items:
            if m.startswith("sg13_hv_"):
                margin = data[f"vds:{block}:{p}"] - data[f"vdss:{block}:{p}"]
                margins.append(np.where(data[f"ids:{block}:{p}"] > MOS_OFF, margin, np.inf))
        least[f"{block} MOS"] = np.min(margins, axis=0) if margins else np.full(POINTS, np.nan)

    print(f"\n== {corner}: currents in mA, headroom in V (least VCE of npn13G2, least VDS - VDSsat of MOS on)")
    head = ["VCTRL", "ia", "ib", "sum/PTAT", "share", "sink", "ref A", "ref B"]
    head += [k for k in refs if k not in ("xqra", "xqrb")] + list(least)
    print("   " + " ".join(f"{h:>10s}" for h in head))
    for i in range(0, POINTS, PRINT_EVERY):
        row = [vctrl[i], ia[i] * 1e3, ib[i] * 1e3, ratio[i], share[i], sinks[:, i].mean() * 1e3,
               refs.get("xqra", np.zeros(POINTS))[i] * 1e3, refs.get("xqrb", np.zeros(POINTS))[i] * 1e3]
        row += [refs[k][i] * 1e3 for k in refs if k not in ("xqra", "xqrb")]
        row += [least[k][i] for k in least]
        print("   " + " ".join(f"{x:10.4f}" for x in row))

    tight = {}
    for block, items in blocks.items():
        for p, _, m in items:
            if m.startswith("sg13_hv_"):
                margin = np.where(data[f"ids:{block}:{p}"] > MOS_OFF,
                                  data[f"vds:{block}:{p}"] - data[f"vdss:{block}:{p}"], np.inf)
                if np.min(margin) < 0:
                    tight[p] = (vctrl[np.argmin(margin)], np.min(margin))
    for p, (v, m) in tight.items():
        print(f"   {p} leaves saturation: {m:.3f} V at VCTRL {v:.2f} V")

    print("   supply current (mA)  " + "  ".join(f"VCTRL {vctrl[i]:.2f}" for i in (0, POINTS // 2, POINTS - 1)))
    for name, label in [("supply", "whole circuit")] + [(f"supply:{b}", b) for b in SUPPLIED]:
        print(f"   {label:20s} " + "  ".join(f"{data[name][i] * 1e3:10.3f}" for i in (0, POINTS // 2, POINTS - 1)))
    print("   VCTRL input capacitance at %g MHz: " % (CAP_FREQUENCY / 1e6)
          + ", ".join(f"{c * 1e12:.3f} pF at {v:g} V" for v, c in capacitance.items()))

    v_low, v_high = crossing(vctrl, share, SHARE_LOW), crossing(vctrl, share, SHARE_HIGH)
    mean_sink = sinks.mean(axis=0)
    return {
        "corner": corner, "share0": share[0], "share15": share[-1],
        "v_low": v_low, "v_high": v_high, "full_scale": v_high - v_low,
        "sum_min": ratio.min(), "sum_max": ratio.max(),
        "sink0": mean_sink[0] * 1e3, "sink15": mean_sink[-1] * 1e3,
        "sink_spread": (sinks.max(axis=0) - sinks.min(axis=0)).max() * 1e3,
        "rising": bool(np.all(np.diff(mean_sink) > 0)), "driver": driver.min() * 1e3,
        "cin": max(capacitance.values()) * 1e12,
    }


def main():
    parser = argparse.ArgumentParser(description="tail split, follower sinks and headroom against VCTRL")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/dcsweep")
    parser.add_argument("--cells", help="folder of cell netlists that replace the project's")
    args = parser.parse_args()

    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, [(c, args.out, args.cells) for c in args.corners]))
    rows = [report(*r) for r in results]

    print(f"\n== summary: share ends, full scale between shares {SHARE_LOW} and {SHARE_HIGH}, sum against PTAT")
    print("   corner    share@0  share@1.5  V(2%)  V(98%)  FS (V)  sum/PTAT min..max  sink@0  sink@1.5"
          "  span  sinks apart  rising  driver tail  Cin max")
    for r in rows:
        print(f"   {r['corner']:8s} {r['share0']:8.4f} {r['share15']:9.4f} {r['v_low']:6.3f} {r['v_high']:7.3f}"
              f" {r['full_scale']:7.3f}   {r['sum_min']:6.3f}..{r['sum_max']:6.3f}    {r['sink0']:6.3f}"
              f"  {r['sink15']:8.3f} {r['sink15'] - r['sink0']:5.3f}  {r['sink_spread']:10.4f}  {str(r['rising']):6s}"
              f"  {r['driver']:8.2f} mA  {r['cin']:5.3f} pF")
    scales = [r["full_scale"] for r in rows]
    if any(np.isnan(scales)):
        print("full scale: a share crossing lies outside the sweep")
        return 1
    print(f"full scale over the corners: {min(scales):.3f} to {max(scales):.3f} V, "
          f"largest over least {max(scales) / min(scales):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
