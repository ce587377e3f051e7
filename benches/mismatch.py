#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py
# Frequency spread of the osc bench's mismatch samples
# ------------------------------------------------------------------------------

import argparse
import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure  # noqa: E402

RUN = re.compile(r"^(?P<corner>\w+?)_vctrl_(?P<vctrl>[-\d.]+)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^freq_ghz\s*=\s*(\S+)\s*$", re.M)


def frequency(log):
    found = FIGURE.findall(log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise measure.BadInput(f"{log}: {len(found)} freq_ghz lines where one is expected")
    try:
        return float(found[0])
    except ValueError:
        raise measure.BadInput(f"{log}: freq_ghz {found[0]!r} is not a number") from None


def main():
    parser = argparse.ArgumentParser(description="frequency spread over mismatch samples")
    parser.add_argument("runs", type=pathlib.Path, help="--out folder of the signoff sim run")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--csv", type=pathlib.Path, help="also write the table here")
    args = parser.parse_args()

    found = collections.defaultdict(dict)
    for folder in sorted((args.runs / "spec" / "osc").glob("*_sample_*")):
        match = RUN.match(folder.name)
        if match:
            found[float(match["vctrl"])][int(match["sample"])] = frequency(folder / "post.log")
    if not found:
        raise measure.BadInput(f"{args.runs}: no mismatch samples of the osc bench")

    rows = ["vctrl_v,samples,mean_ghz,sigma_ghz,sigma_pct,min_ghz,max_ghz"]
    for vctrl in sorted(found):
        samples = found[vctrl]
        if sorted(samples) != list(range(1, args.samples + 1)):
            raise measure.BadInput(f"VCTRL {vctrl} V: samples {sorted(samples)}, not 1 to {args.samples}")
        mean, sigma, least, greatest = measure.spread(list(samples.values()))
        print(f"vctrl {vctrl:.2f} V: mean {mean:.4f} GHz, sigma {sigma:.4f} GHz ({100 * sigma / mean:.2f}%), "
              f"min {least:.4f}, max {greatest:.4f}, {len(samples)} samples")
        rows.append(f"{vctrl},{len(samples)},{mean:.4f},{sigma:.4f},{100 * sigma / mean:.3f},{least:.4f},{greatest:.4f}")
    if args.csv:
        args.csv.write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except measure.BadInput as error:
        sys.exit(f"mismatch: {error}")
