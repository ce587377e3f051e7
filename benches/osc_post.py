#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc_post.py
# Figures of the osc bench from its waveforms
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hyatune import measure, readers  # noqa: E402

STOP = 4e-9
WINDOW = 2e-9
LOAD = 50.0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (outp, outn, supply, current) = readers.read_wrdata(folder / "osc.txt", 4)
    start = STOP - WINDOW
    if time[-1] < STOP * 0.999:
        sys.exit(f"osc: run ended at {time[-1]:.4g} s, before {STOP:g} s")

    diff = outp - outn
    freq = measure.frequency(time, diff, start=start)
    power_p = measure.power_dbm(time, outp, freq, load_ohm=LOAD, start=start)
    power_n = measure.power_dbm(time, outn, freq, load_ohm=LOAD, start=start)
    phase = measure.phase_difference(time, outp, outn, freq, start=start)
    keep = time >= start
    supply_mw = 1e3 * measure.mean_over(time[keep], supply[keep] * -current[keep])

    print(f"freq_ghz = {freq / 1e9:.4f}")
    print(f"pout_p_dbm = {power_p:.3f}")
    print(f"pout_n_dbm = {power_n:.3f}")
    print(f"pout_dbm = {min(power_p, power_n):.3f}")
    print(f"phase_deg = {phase:.3f}")
    print(f"power_mw = {supply_mw:.3f}")

    # tail currents over one period at each end of the window, to show they have settled
    tail_time, tails = readers.read_wrdata(folder / "osc_tail.txt", 2)
    period = 1.0 / freq
    for pair, tail in zip("ab", tails):
        for name, begin in (("start", start), ("end", STOP - period)):
            keep = (tail_time >= begin) & (tail_time <= begin + period)
            print(f"tail_{pair}_{name}_ma = {1e3 * measure.mean_over(tail_time[keep], tail[keep]):.4f}")

if __name__ == "__main__":
    try:
        main()
    except (measure.NoOscillation, measure.BadInput, FileNotFoundError) as error:
        sys.exit(f"osc: {error}")
