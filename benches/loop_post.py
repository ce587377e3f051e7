#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_post.py
# Loop gain and frequency at the 180-degree crossing
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

ABOVE_HZ = 5e9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    freq, (magnitude, phase) = readers.read_wrdata(folder / "loop.txt", 2)
    crossing = measure.crossing_180(freq, magnitude, phase, above=ABOVE_HZ)
    print(f"a0 = {magnitude[0]:.3f}")
    if crossing is None:
        sys.exit("loop: the phase never turns 180 degrees above 5 GHz")
    print(f"f180_ghz = {crossing.freq / 1e9:.3f}")
    print(f"gain_180 = {crossing.gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"loop: {error}")
