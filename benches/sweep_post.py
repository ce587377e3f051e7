#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep_post.py
# Frequency, power and swing at each control step
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

STEP = 2.5e-9
STEPS = 11
WINDOW = 1.0e-9
LOAD = 50.0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (outp, outn, control, colp, coln) = readers.read_wrdata(folder / "sweep.txt", 5)
    if time[-1] < STEPS * STEP * 0.999:
        sys.exit(f"sweep: run ended at {time[-1]:.4g} s, before {STEPS * STEP:g} s")

    freqs, powers, swings = [], [], []
    for index in range(STEPS):
        stop = (index + 1) * STEP
        start = stop - WINDOW
        freq = measure.frequency(time, outp - outn, start=start, stop=stop)
        power = measure.weakest_power_dbm(time, (outp, outn), freq, LOAD, start=start, stop=stop)
        swing = measure.amplitude(time, colp - coln, start=start, stop=stop)
        level = float(np.interp(stop - 0.5 * WINDOW, time, control))
        freqs.append(freq)
        powers.append(power)
        swings.append(swing)
        print(f"vctrl_{index:02d}_v = {level:.3f}")
        print(f"freq_{index:02d}_ghz = {freq / 1e9:.4f}")
        print(f"pout_{index:02d}_dbm = {power:.3f}")
        print(f"swing_{index:02d}_v = {swing:.4f}")

    rises = measure.neighbour_steps(freqs)
    print(f"rise_min_mhz = {np.min(rises) / 1e6:.2f}")
    print(f"rise_max_mhz = {np.max(rises) / 1e6:.2f}")
    print(f"range_ghz = {(freqs[-1] - freqs[0]) / 1e9:.4f}")
    print(f"pout_min_dbm = {min(powers):.3f}")
    print(f"swing_min_v = {min(swings):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.NoOscillation, measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"sweep: {error}")
