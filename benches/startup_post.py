#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py
# Start-up time, bias settling and control kick
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

STOP = 10e-9
FINAL = 2e-9
SETTLE_V = 10e-3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (outp, outn, supply, vcas, vctrl, source) = readers.read_wrdata(folder / "startup.txt", 6)
    if time[-1] < STOP * 0.999:
        sys.exit(f"startup: run ended at {time[-1]:.4g} s, before {STOP:g} s")

    t90 = measure.startup_time(time, outp - outn, threshold=0.9, final_window=FINAL)

    # a dead, decaying or latched output prints a time past the end of the run
    if not math.isfinite(t90):
        print("startup: no steady oscillation in the last 2 ns")
        t90 = STOP + 1e-9
    print(f"t90_ns = {t90 * 1e9:.4f}")

    # The control kick is read against the source behind the 1 kOhm.
    excursion, when = measure.largest_excursion(time, vctrl, source)
    print(f"vctrl_excursion_v = {excursion:.4f}")
    print(f"vctrl_excursion_at_ns = {when * 1e9:.4f}")

    # Bias nodes settle when their mean over one period of the final frequency
    # stays within 10 mV of its final value; the supply ramp is taken out of vcas.
    try:
        period = 1.0 / measure.frequency(time, outp - outn, start=STOP - FINAL)
    except measure.NoOscillation:
        print("startup: no settling times without a steady oscillation")
        return
    for name, value in (("vcas", supply - vcas), ("vctrl", vctrl - source)):
        ends, means = measure.moving_mean(time, value, period)
        settle = measure.settling_time(ends, means, SETTLE_V)
        print(f"{name}_settle_ns = {settle * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"startup: {error}")
