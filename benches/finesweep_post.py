#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# finesweep_post.py
# Frequency in 10 mV bins of the control ramp
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

START = 3e-9
STOP = 153e-9
BIN_V = 0.01
TOP_V = 1.5


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (outp, outn, control) = readers.read_wrdata(folder / "finesweep.txt", 3)
    if time[-1] < STOP * 0.999:
        sys.exit(f"finesweep: run ended at {time[-1]:.4g} s, before {STOP:g} s")

    centres, freqs = measure.cycle_frequencies(time, outp - outn, start=START, stop=STOP)
    levels = np.interp(centres, time, control)
    edges = np.linspace(0.0, TOP_V, int(round(TOP_V / BIN_V)) + 1)
    means = measure.binned_means(levels, freqs, edges)
    steps = measure.neighbour_steps(means)
    largest = int(np.argmax(steps))
    smallest = int(np.argmin(steps))

    print(f"freq_first_ghz = {means[0] / 1e9:.4f}")
    print(f"freq_last_ghz = {means[-1] / 1e9:.4f}")
    print(f"step_max_mhz = {steps[largest] / 1e6:.2f}")
    print(f"step_max_at_v = {edges[largest + 1]:.3f}")
    print(f"step_min_mhz = {steps[smallest] / 1e6:.2f}")
    print(f"step_min_at_v = {edges[smallest + 1]:.3f}")

    table = np.column_stack([0.5 * (edges[1:] + edges[:-1]), means / 1e9])
    np.savetxt(folder / "finesweep.csv", table, fmt="%.4f", delimiter=",", header="vctrl_v,freq_ghz", comments="")


if __name__ == "__main__":
    try:
        main()
    except (measure.NoOscillation, measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"finesweep: {error}")
