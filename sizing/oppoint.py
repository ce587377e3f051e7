#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# oppoint.py
# VCE and VBC of every npn13G2 at every corner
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

VCTRL = (0.0, 1.5)
# model range of npn13G2 from the kit's model card, and the specification's VCE limit
VCE_MIN, VCE_LIMIT = 0.4, 1.5


def deck(corner, vctrl, devices):
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp")))
    lines = [
        f"* operating point at {corner}, vctrl {vctrl}", kit.header(corner), cells,
        "vcc    vcc  0 {vdd}",
        "bibias 0 ibias i = 100u*(temper+273.15)/300.15",
        f"vctl   ctl  0 {vctrl}",
        "rctl   ctl  vctrl 1k",
        "xdut   vcc 0 vctrl ibias outp outn hyatune",
        "rlp    outp vcc 50",
        "rln    outn vcc 50",
        ".control",
        "op",
    ]
    for path, collector, base, emitter in devices:
        c, b, e = (probes.vnet(n) for n in (collector, base, emitter))
        lines.append(f"let vce = {c} - {e}")
        lines.append(f"let vbc = {b} - {c}")
        lines.append(f"let ic = @q.{path}.qnpn13g2[ic]")
        lines.append(f"echo oppoint {path} $&vce $&vbc $&ic")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    corner, vctrl, out = job
    devices = probes.npn_list(top_nets=probes.TOP_NETS)
    log = kit.run(deck(corner, vctrl, devices), pathlib.Path(out) / f"{corner}_{vctrl}", "op")
    rows = re.findall(r"^oppoint (\S+) (\S+) (\S+) (\S+)", log, re.M)
    if len(rows) != len(devices):
        raise RuntimeError(f"{corner} vctrl {vctrl}: {len(rows)} of {len(devices)} devices printed")
    return corner, vctrl, [(p, float(vce), float(vbc), float(ic)) for p, vce, vbc, ic in rows]


def main():
    parser = argparse.ArgumentParser(description="VCE and VBC of every npn13G2")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/oppoint")
    args = parser.parse_args()

    jobs = [(c, v, args.out) for c in args.corners for v in VCTRL]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))

    print(f"{'corner':8s} {'vctrl':>5s} {'device':34s} {'vce':>7s} {'vbc':>7s} {'ic_ma':>8s}")
    flagged = 0
    for corner, vctrl, rows in results:
        for path, vce, vbc, ic in rows:
            note = ""
            if vce > VCE_LIMIT:
                note = " over the VCE limit"
            elif vce < VCE_MIN and abs(ic) > 1e-6:
                note = " below the model's VCE range"
            flagged += bool(note)
            print(f"{corner:8s} {vctrl:5.2f} {path:34s} {vce:7.3f} {vbc:7.3f} {ic * 1e3:8.4f}{note}")
    print(f"devices outside their range: {flagged}")


if __name__ == "__main__":
    main()
