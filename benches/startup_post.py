#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py
# Start-up time and bias settling from the ramp run
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

STOP = 10e-9
FINAL = 2e-9
SETTLE_V = 10e-3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (outp, outn, supply, vcas) = readers.read_wrdata(folder / "startup.txt", 4)
    if time[-1] < STOP * 0.999:
        sys.exit(f"startup: run ended at {time[-1]:.4g} s, before {STOP:g} s")

    t90 = measure.startup_time(time, outp - outn, threshold=0.9, final_window=FINAL)

    # a dead, decaying or latched output prints a time past the end of the run
    if not math.isfinite(t90):
        print("startup: no steady oscillation in the last 2 ns")
        t90 = STOP + 1e-9
    print(f"t90_ns = {t90 * 1e9:.4f}")

    # vcas settles when its drop below the supply, averaged over one period of the
    # final frequency, stays within 10 mV of its final value
    try:
        period = 1.0 / measure.frequency(time, outp - outn, start=STOP - FINAL)
    except measure.NoOscillation:
        print("startup: no vcas settling time without a steady oscillation")
        return
    grid = np.arange(time[0], time[-1], period / 64)
    drop = np.interp(grid, time, supply - vcas)
    mean = np.convolve(drop, np.ones(64) / 64, mode="valid")
    outside = np.abs(mean - mean[-1]) > SETTLE_V
    settle = grid[np.where(outside)[0][-1] + 64] if outside.any() else grid[0]
    print(f"vcas_settle_ns = {settle * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"startup: {error}")
