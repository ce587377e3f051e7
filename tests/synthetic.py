# ------------------------------------------------------------------------------
# synthetic.py
# Synthetic waveforms with known answers for the tests
# ------------------------------------------------------------------------------

import numpy as np

SEED = 1719


def ngspice_time(stop, step, seed=SEED, start=0.0):
    """Uneven time points from start to stop, steps of 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, size=int(2 * (stop - start) / step) + 10)
    time = start + np.r_[0.0, np.cumsum(steps)]
    return time[time <= stop]


def sine(time, freq, amplitude=1.0, phase_deg=0.0, offset=0.0):
    """offset + amplitude cos(2 pi freq t + phase)."""
    return offset + amplitude * np.cos(2 * np.pi * freq * time + np.radians(phase_deg))


def square(time, freq, amplitude=1.0):
    return amplitude * np.sign(np.sin(2 * np.pi * freq * time))
