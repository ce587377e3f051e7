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


# ------------------------------------------------------------------ devices
def devices():
    """npn13G2 and MOS of the three blocks and the driver tail, by role."""
    found = probes.kit_devices(top_nets=probes.TOP_NETS)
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
def node(net):
    return "0" if net in ("0", "gnd") else f"v({net})"


def deck(corner, roles, blocks):
    vectors = {}
    for role, paths in roles.items():
        for path in paths:
            vectors[f"{role}:{path}"] = probes.qname(path, "ic")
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
    lines += [(ROOT / "cells" / f"{name}.sp").read_text() for name in CELLS]
    lines += [BENCH, ".options reltol=1e-4", ".control", "save all " + " ".join(saves),
              f"dc vctl 0 {STEP * (POINTS - 1):.2f} {STEP}"]
    names = list(vectors)
    for k, name in enumerate(names):
        lines.append(f"let p{k} = {vectors[name]}")
    lines.append("wrdata sweep.txt " + " ".join(f"p{k}" for k in range(len(names))))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(job):
    corner, out = job
    roles, blocks = devices()
    text, names = deck(corner, roles, blocks)
    folder = pathlib.Path(out) / corner
    kit.run(text, folder, "sweep")
    raw = np.atleast_2d(np.loadtxt(folder / "sweep.txt"))
    if raw.shape != (POINTS, 2 * len(names)):
        raise RuntimeError(f"{corner}: sweep holds {raw.shape}, expected {(POINTS, 2 * len(names))}")
    vctrl = raw[:, 0]
    data = dict(zip(names, raw[:, 1::2].T))
    return corner, vctrl, data, roles, blocks


# ------------------------------------------------------------------ report
def crossing(v, share, level):
    above = np.nonzero(share >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    i = above[0]
    return v[i - 1] + (level - share[i - 1]) * (v[i] - v[i - 1]) / (share[i] - share[i - 1])


def total(data, role, paths):
    return sum(data[f"{role}:{p}"] for p in paths)


def report(corner, vctrl, data, roles, blocks):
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

    v_low, v_high = crossing(vctrl, share, SHARE_LOW), crossing(vctrl, share, SHARE_HIGH)
    mean_sink = sinks.mean(axis=0)
    return {
        "corner": corner, "share0": share[0], "share15": share[-1],
        "v_low": v_low, "v_high": v_high, "full_scale": v_high - v_low,
        "sum_min": ratio.min(), "sum_max": ratio.max(),
        "sink0": mean_sink[0] * 1e3, "sink15": mean_sink[-1] * 1e3,
        "sink_spread": (sinks.max(axis=0) - sinks.min(axis=0)).max() * 1e3,
        "rising": bool(np.all(np.diff(mean_sink) > 0)), "driver": driver.min() * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description="tail split, follower sinks and headroom against VCTRL")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/dcsweep")
    args = parser.parse_args()

    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, [(c, args.out) for c in args.corners]))
    rows = [report(*r) for r in results]

    print(f"\n== summary: share ends, full scale between shares {SHARE_LOW} and {SHARE_HIGH}, sum against PTAT")
    print("   corner    share@0  share@1.5  V(2%)  V(98%)  FS (V)  sum/PTAT min..max  sink@0  sink@1.5"
          "  span  sinks apart  rising  driver tail")
    for r in rows:
        print(f"   {r['corner']:8s} {r['share0']:8.4f} {r['share15']:9.4f} {r['v_low']:6.3f} {r['v_high']:7.3f}"
              f" {r['full_scale']:7.3f}   {r['sum_min']:6.3f}..{r['sum_max']:6.3f}    {r['sink0']:6.3f}"
              f"  {r['sink15']:8.3f} {r['sink15'] - r['sink0']:5.3f}  {r['sink_spread']:10.4f}  {str(r['rising']):6s}"
              f"  {r['driver']:8.2f} mA")
    scales = [r["full_scale"] for r in rows]
    if any(np.isnan(scales)):
        print("full scale: a share crossing lies outside the sweep")
        return 1
    print(f"full scale over the corners: {min(scales):.3f} to {max(scales):.3f} V, "
          f"largest over least {max(scales) / min(scales):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
