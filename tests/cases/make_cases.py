#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py
# Generates the reader test files in this folder
# ------------------------------------------------------------------------------

"""Usage: python3 tests/cases/make_cases.py [folder]"""

import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
SEED = 20261219
FREQ = 17e9
STOP = 0.5e-9
STEP = 2e-12


# ------------------------------------------------------------------ format
def wrdata_line(values):
    # ngspice-45 writes each number as "% .8e", one space apart, with a trailing space
    return " ".join(f"{value: .8e}" for value in values) + " \n"


def title_line(names):
    return " " + " ".join(f"{name:<15}" for name in names) + "\n"


# ------------------------------------------------------------------ waveforms
def ngspice_time():
    # uneven steps, as the simulator's own time step control leaves them
    rng = np.random.default_rng(SEED)
    steps = STEP * rng.uniform(0.3, 1.7, size=int(2 * STOP / STEP))
    time = np.r_[0.0, np.cumsum(steps)]
    return time[time <= STOP]


def outputs(time):
    swing = 0.3 * np.sin(2 * np.pi * FREQ * time)
    return 2.3 + swing, 2.3 - swing


def cases():
    time = ngspice_time()
    outp, outn = outputs(time)
    paired = "".join(wrdata_line([t, p, t, n]) for t, p, n in zip(time, outp, outn))
    files = {"sine_pair.txt": paired}

    # single scale with titles, first twenty points
    single = title_line(["time", "v(outp)", "v(outn)"])
    single += "".join(wrdata_line([t, p, n]) for t, p, n in zip(time[:20], outp, outn))
    files["sine_single.txt"] = single

    # complex AC vector of one pole at 1 GHz
    freq = np.logspace(6, 11, 11)
    response = 1.0 / (1.0 + 1j * freq / 1e9)
    files["pole_complex.txt"] = "".join(wrdata_line([f, r.real, r.imag]) for f, r in zip(freq, response))

    # garbled copies of the paired file
    lines = paired.splitlines(keepends=True)
    files["sine_truncated.txt"] = "".join(lines[:40]) + lines[40][:37]
    files["sine_token.txt"] = "".join(lines[:12]) + lines[12].replace("e-", "e#", 1) + "".join(lines[13:20])
    files["sine_ragged.txt"] = "".join(lines[:7]) + lines[7].rsplit(" ", 2)[0] + " \n" + "".join(lines[8:20])
    files["sine_short_last.txt"] = "".join(lines[:20]) + lines[20].rsplit(" ", 3)[0] + "\n"
    files["sine_scales.txt"] = "".join(wrdata_line([t, p, n, 0.0]) for t, p, n in zip(time[:20], outp, outn))
    files["empty.txt"] = ""

    # CSV, title line and twenty points
    table = "time,v(outp)\n" + "".join(f"{t:.6e},{p:.6e}\n" for t, p in zip(time[:20], outp))
    files["sine.csv"] = table
    files["sine_truncated.csv"] = table[:-9]
    files["sine_three.csv"] = table.replace("\n", ",0\n").replace("v(outp),0", "v(outp),v(outn)")
    files["sine_token.csv"] = table.replace("e-1", "e-l", 1)
    files |= model_cases()
    return files


# ------------------------------------------------------------------ model runs
MODEL_FREQS = (12e9, 14e9, 17e9, 20e9, 24e9)
MODEL_DWELL = 0.5e-9


def model_cases():
    """The model's outputs stepped through known frequencies with continuous phase."""
    rng = np.random.default_rng(SEED + 1)
    steps = 1.5e-12 * rng.uniform(0.5, 1.5, size=int(2 * len(MODEL_FREQS) * MODEL_DWELL / 1.5e-12))
    time = np.r_[0.0, np.cumsum(steps)]
    time = time[time <= len(MODEL_FREQS) * MODEL_DWELL]
    level = np.minimum((time / MODEL_DWELL).astype(int), len(MODEL_FREQS) - 1)
    freq = np.asarray(MODEL_FREQS)[level]
    phase = np.r_[0.0, np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))]
    carrier = 0.18 * np.cos(2 * np.pi * phase)
    outp, outn = 2.21 - carrier, 2.21 + carrier
    paired = "".join(wrdata_line([t, p, t, n]) for t, p, n in zip(time, outp, outn))
    lines = paired.splitlines(keepends=True)
    return {
        "model_steps.txt": paired,
        "model_swapped.txt": "".join(wrdata_line([t, n, t, p]) for t, p, n in zip(time, outp, outn)),
        "model_truncated.txt": "".join(lines[:len(lines) // 2]) + lines[len(lines) // 2][:29],
    }


def main(folder=HERE):
    folder = pathlib.Path(folder)
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
