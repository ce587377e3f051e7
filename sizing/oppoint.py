#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# oppoint.py
# npn13G2 operating points and tail saturation check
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
VCE_LIMIT = 1.5

# Below this VCE a device carrying current is listed as close to saturation.
VCE_LOW = 0.35

# Each tail device against the same device at VCE_REFERENCE with the same base and
# emitter voltages; the tail must keep RATIO_MIN of that current at ss_cold.
VCE_REFERENCE = 0.8
RATIO_MIN = 0.95
RATIO_CORNER = "ss_cold"

TAIL_NETS = ("itaila", "itailb")
CELLS = ["hyatune_vi", "hyatune_mirror", "hyatune_bias", "hyatune_core", "hyatune_driver", "hyatune"]

BENCH = """
vcc    vcc  0 {vdd}
bibias 0 ibias i = 100u*(temper+273.15)/300.15
vctl   ctl  0 {vctrl}
rctl   ctl  vctrl 1k
xdut   vcc 0 vctrl ibias outp outn hyatune
rlp    outp vcc 50
rln    outn vcc 50
cpp    outp 0 20f
cpn    outn 0 20f
"""


# ------------------------------------------------------------------ decks
def qname(path, quantity):
    """ngspice's name for a quantity of the kit's inner transistor of one npn13G2."""
    return f"@q.{path.lower()}.qnpn13g2[{quantity}]"


def voltage(net):
    """An echo argument for a node voltage; ground is a plain 0."""
    vector = probes.vnet(net)
    return "0" if vector == "0" else f"$&{vector}"


def circuit_deck(corner, vctrl, devices):
    lines = [f"* operating point at {corner}, vctrl {vctrl}", kit.header(corner), f".param vctrl={vctrl}"]
    lines += [(ROOT / "cells" / f"{name}.sp").read_text() for name in CELLS]
    lines += [BENCH, ".options reltol=1e-4", ".control", "op"]
    for path, collector, base, emitter, _ in devices:
        c, b, e = (voltage(n) for n in (collector, base, emitter))
        lines.append(f"echo oppoint {path} {c} {b} {e} $&{qname(path, 'ic')}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_deck(corner, tails):
    """Every tail device alone, at its own base and emitter voltages and VCE_REFERENCE."""
    lines = [f"* tail replicas at {corner}", kit.header(corner)]
    for k, (path, nx, vb, ve) in enumerate(tails):
        lines += [f"vb{k} b{k} 0 {vb:.6f}", f"ve{k} e{k} 0 {ve:.6f}",
                  f"vc{k} c{k} 0 {ve + VCE_REFERENCE:.6f}",
                  f"xq{k} c{k} b{k} e{k} 0 npn13G2 Nx={nx}"]
    lines += [".control", "op"]
    for k, (path, _, _, _) in enumerate(tails):
        lines.append(f"echo replica {path} $&@q.xq{k}.qnpn13g2[ic]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ runs
def npn_devices():
    devices = []
    for path, nets, model, block in probes.kit_devices(top_nets=probes.TOP_NETS):
        if model == "npn13G2":
            devices.append((path, nets[0], nets[1], nets[2], block))
    return devices


def nx_of(path):
    """Emitter count of a device from its instance line in the cells."""
    subckts = probes.read_subckts(probes.cell_paths())
    parts = path.split(".")
    cell = probes.TOP
    for name in parts[1:-1]:
        cell = next(c for n, _, c in subckts[cell]["instances"] if n == name)
    words = subckts[cell]["params"][parts[-1]]
    found = [w.split("=")[1] for w in words if w.lower().startswith("nx=")]
    if not found:
        raise RuntimeError(f"{path}: no Nx on its instance line")
    return int(found[0])


def run(job):
    corner, vctrl, out = job
    devices = npn_devices()
    folder = pathlib.Path(out) / f"{corner}_{vctrl}"
    log = kit.run(circuit_deck(corner, vctrl, devices), folder, "op")
    rows = {}
    for match in re.finditer(r"^oppoint (\S+) (\S+) (\S+) (\S+) (\S+)", log, re.M):
        rows[match.group(1)] = tuple(float(match.group(k)) for k in range(2, 6))
    if len(rows) != len(devices):
        raise RuntimeError(f"{corner} vctrl {vctrl}: {len(rows)} of {len(devices)} devices printed")

    tail_nets = {f"{probes.INSTANCE}.{net}" for net in TAIL_NETS}
    tails = [(path, nx_of(path), rows[path][1], rows[path][2])
             for path, collector, _, _, _ in devices if collector in tail_nets]
    if len(tails) == 0:
        raise RuntimeError("no device has its collector on a tail net")
    log = kit.run(replica_deck(corner, tails), folder, "replica")
    replica = {m.group(1): float(m.group(2)) for m in re.finditer(r"^replica (\S+) (\S+)", log, re.M)}
    if len(replica) != len(tails):
        raise RuntimeError(f"{corner} vctrl {vctrl}: {len(replica)} of {len(tails)} replicas printed")
    return corner, vctrl, devices, rows, replica


# ------------------------------------------------------------------ report
def main():
    parser = argparse.ArgumentParser(description="VCE and VBC of every npn13G2, tail saturation check")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/oppoint")
    args = parser.parse_args()

    jobs = [(c, v, args.out) for c in args.corners for v in VCTRL]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))

    flagged, failed = 0, 0
    print(f"{'corner':8s} {'vctrl':>5s} {'device':34s} {'vce':>7s} {'vbc':>7s} {'ic_ma':>9s}")
    for corner, vctrl, devices, rows, _ in results:
        for path, *_ in devices:
            vc, vb, ve, ic = rows[path]
            vce, vbc = vc - ve, vb - vc
            note = ""
            if vce > VCE_LIMIT:
                note = " over the VCE limit"
                failed += 1
            elif vce < VCE_LOW and abs(ic) > 1e-6:
                note = " close to saturation"
                flagged += 1
            print(f"{corner:8s} {vctrl:5.2f} {path:34s} {vce:7.3f} {vbc:7.3f} {ic * 1e3:9.4f}{note}")

    print(f"\ntail devices against the same device at VCE {VCE_REFERENCE} V, same base and emitter voltages")
    print(f"{'corner':8s} {'vctrl':>5s} {'device':34s} {'vce':>7s} {'vbc':>7s} {'ic_ma':>9s} {'ic_0.8':>9s} {'ratio':>7s}")
    worst = {}
    for corner, vctrl, devices, rows, replica in results:
        for path, reference in replica.items():
            vc, vb, ve, ic = rows[path]
            if abs(ic) < 1e-6:
                continue
            ratio = ic / reference
            note = ""
            if corner == RATIO_CORNER and ratio < RATIO_MIN:
                note = f" below {RATIO_MIN}"
                failed += 1
            worst[corner] = min(worst.get(corner, 2.0), ratio)
            print(f"{corner:8s} {vctrl:5.2f} {path:34s} {vc - ve:7.3f} {vb - vc:7.3f} {ic * 1e3:9.4f}"
                  f" {reference * 1e3:9.4f} {ratio:7.4f}{note}")
    print("\nleast tail ratio: " + "  ".join(f"{c} {r:.4f}" for c, r in worst.items()))
    print(f"devices close to saturation: {flagged}")
    print(f"devices over the VCE limit or tails below the ratio at {RATIO_CORNER}: {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
