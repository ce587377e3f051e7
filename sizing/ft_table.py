#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ft_table.py
# npn13G2 fT and input capacitance against collector current
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

# h21 is read at one frequency on its -20 dB/decade slope, so fT = |h21| f
PROBE_HZ = 10e9
VCE = 0.8
VBE_START = 0.66
VBE_STEP = 0.01
POINTS = 34


def deck(corner, nx):
    return "\n".join([
        f"* fT of npn13G2 Nx={nx} at {corner}",
        kit.header(corner),
        f"vc c 0 {VCE}",
        "vb b 0 dc 0.8 ac 1",
        f"xq c b 0 0 npn13G2 Nx={nx}",
        ".control",
        f"let vlist = vector({POINTS}) * {VBE_STEP} + {VBE_START}",
        "let k = 0",
        "while k < length(vlist)",
        "  let vbe = vlist[k]",
        "  alter vb dc = vbe",
        "  op",
        "  let icq = -i(vc)",
        "  echo bias $&vbe $&icq",
        f"  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        "  let h21 = abs(i(vc) / i(vb))",
        "  let cin = imag(i(vb)) / (2 * 3.14159265 * frequency)",
        "  echo small $&h21 $&cin",
        "  destroy all",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def table(corner, nx, folder):
    """Rows of (vbe, ic in A, fT in Hz, input capacitance in F)."""
    log = kit.run(deck(corner, nx), folder, "ft")
    bias = re.findall(r"^bias (\S+) (\S+)", log, re.M)
    small = re.findall(r"^small (\S+) (\S+)", log, re.M)
    if len(bias) != POINTS or len(small) != POINTS:
        raise RuntimeError(f"ft table: {len(bias)} bias and {len(small)} AC points, expected {POINTS}")
    rows = []
    for (vbe, ic), (h21, cin) in zip(bias, small):
        rows.append((float(vbe), float(ic), float(h21) * PROBE_HZ, abs(float(cin))))
    return rows


def main():
    parser = argparse.ArgumentParser(description="npn13G2 fT against collector current")
    parser.add_argument("--corner", default="tt", choices=kit.CORNERS)
    parser.add_argument("--nx", type=int, default=1)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()

    folder = pathlib.Path(args.out) / f"ft_{args.corner}_nx{args.nx}"
    rows = table(args.corner, args.nx, folder)
    lines = ["vbe_v,ic_ma,ic_per_nx_ma,ft_ghz,cin_ff,tau_ps"]
    for vbe, ic, ft, cin in rows:
        lines.append(f"{vbe:.3f},{ic * 1e3:.4f},{ic * 1e3 / args.nx:.4f},{ft / 1e9:.1f},"
                     f"{cin * 1e15:.2f},{1e12 / (2 * 3.14159265 * ft):.3f}")
    (folder / "ft.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
