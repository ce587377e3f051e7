# ------------------------------------------------------------------------------
# test_posts.py
# Bench post scripts on synthetic waveforms with known figures
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from synthetic import ngspice_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 2.5


def write_wrdata(path, time, vectors):
    """ngspice wrdata layout: the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_post(name, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            figures[key.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def phase_of(time, freq_of_time):
    steps = 0.5 * (freq_of_time[1:] + freq_of_time[:-1]) * np.diff(time)
    return 2 * np.pi * np.r_[0.0, np.cumsum(steps)]


def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])


# ------------------------------------------------------------------ sweep
SWEEP_RISES = [0.3, 1.0, 1.2, 1.1, 1.0, 0.9, 1.1, 1.2, 1.0, 1.8]
STEP = 2.5e-9


def sweep_case(folder, rises, weak_side):
    """Eleven steps; step 4 has the weakest output, on outp or outn, and the least swing."""
    time = ngspice_time(11 * STEP, 1.5e-12)
    freqs = 12e9 + 1e9 * np.r_[0.0, np.cumsum(rises)]
    index = np.minimum((time // STEP).astype(int), 10)
    amplitude = np.where(index == 4, 0.08, 0.12)
    swing = np.where(index == 4, 0.21, 0.35)
    phase = phase_of(time, freqs[index])
    outp = VDD - 0.25 + (amplitude if weak_side == "p" else 0.12) * np.cos(phase)
    outn = VDD - 0.25 - (amplitude if weak_side == "n" else 0.12) * np.cos(phase)
    control = 0.15 * index
    colp = VDD - 0.3 + 0.5 * swing * np.cos(phase)
    coln = VDD - 0.3 - 0.5 * swing * np.cos(phase)
    write_wrdata(folder / "sweep.txt", time, [outp, outn, control, colp, coln])
    return freqs


@pytest.mark.parametrize("rises, weak_side", [(SWEEP_RISES, "p"), (SWEEP_RISES[::-1], "n")])
def test_sweep_figures(tmp_path, rises, weak_side):
    freqs = sweep_case(tmp_path, rises, weak_side)
    code, figures, log = run_post("sweep", tmp_path)
    assert code == 0, log
    assert figures["rise_min_mhz"] == pytest.approx(300.0, abs=3.0)
    assert figures["rise_max_mhz"] == pytest.approx(1800.0, abs=5.0)
    assert figures["freq_05_ghz"] == pytest.approx(freqs[5] / 1e9, rel=1e-3)
    assert figures["pout_min_dbm"] == pytest.approx(dbm(0.08), abs=0.02)
    assert figures["pout_04_dbm"] == pytest.approx(dbm(0.08), abs=0.02)
    assert figures["pout_07_dbm"] == pytest.approx(dbm(0.12), abs=0.02)
    assert figures["swing_min_v"] == pytest.approx(0.21, abs=2e-3)
    assert figures["vctrl_10_v"] == pytest.approx(1.5)


def test_sweep_with_a_falling_step_reads_negative(tmp_path):
    sweep_case(tmp_path, SWEEP_RISES[:6] + [-0.4] + SWEEP_RISES[7:], "p")
    code, figures, log = run_post("sweep", tmp_path)
    assert code == 0, log
    assert figures["rise_min_mhz"] == pytest.approx(-400.0, abs=5.0)


def test_sweep_fails_on_a_cut_file(tmp_path):
    sweep_case(tmp_path, SWEEP_RISES, "p")
    truncate(tmp_path / "sweep.txt")
    code, figures, _ = run_post("sweep", tmp_path)
    assert code != 0 and "rise_min_mhz" not in figures


def test_sweep_fails_where_a_step_is_dead(tmp_path):
    sweep_case(tmp_path, SWEEP_RISES, "p")
    path = tmp_path / "sweep.txt"
    table = np.loadtxt(path)
    dead = (table[:, 0] > 7.5e-9) & (table[:, 0] < 10e-9)
    table[dead, 1] = table[dead, 3] = VDD - 0.25
    np.savetxt(path, table, fmt="%.12e")
    code, figures, _ = run_post("sweep", tmp_path)
    assert code != 0 and "rise_min_mhz" not in figures


# ------------------------------------------------------------------ start-up
TAU = 0.15e-9


def startup_case(folder, kick):
    time = ngspice_time(10e-9, 1e-12)
    supply = VDD * np.clip(time / 100e-12, 0, 1)
    growth = np.minimum(1e-3 * np.exp(time / TAU), 0.4)
    diff = growth * np.cos(2 * np.pi * 17e9 * time)
    outp = supply - 0.25 + 0.5 * diff
    outn = supply - 0.25 - 0.5 * diff
    vcas = supply - 0.23 - np.where(time > 100e-12, 0.2 * np.exp(-(time - 100e-12) / 0.1e-9), 0.2)
    source = np.full(time.size, 0.75)
    vctrl = source + kick * np.where(time > 50e-12, np.exp(-(time - 50e-12) / 0.5e-9), 0.0)
    write_wrdata(folder / "startup.txt", time, [outp, outn, supply, vcas, vctrl, source])


@pytest.mark.parametrize("kick", [0.9, -0.3])
def test_startup_figures(tmp_path, kick):
    startup_case(tmp_path, kick)
    code, figures, log = run_post("startup", tmp_path)
    assert code == 0, log
    expected = TAU * math.log(0.4 / 1e-3) - TAU * math.log(1 / 0.9)
    assert figures["t90_ns"] == pytest.approx(expected * 1e9, abs=0.02)
    assert figures["vctrl_excursion_v"] == pytest.approx(kick, abs=0.01)
    assert figures["vctrl_excursion_at_ns"] == pytest.approx(0.05, abs=0.005)
    # a one-period mean of exp(-t/0.5 ns) reaches 10 mV about 0.5 ns ln(|kick|/10 mV) after the kick
    settle = 0.05 + 0.5 * math.log(abs(kick) / 10e-3)
    assert figures["vctrl_settle_ns"] == pytest.approx(settle, abs=0.05)
    assert figures["vcas_settle_ns"] == pytest.approx(0.1 + 0.1 * math.log(0.2 / 10e-3), abs=0.05)


def test_startup_of_a_latched_core_reads_past_the_run(tmp_path):
    startup_case(tmp_path, 0.1)
    path = tmp_path / "startup.txt"
    table = np.loadtxt(path)
    table[:, 1] = table[:, 5]            # outp follows the supply, no swing
    table[:, 3] = table[:, 5] - 0.6
    np.savetxt(path, table, fmt="%.12e")
    code, figures, log = run_post("startup", tmp_path)
    assert code == 0, log
    assert figures["t90_ns"] > 10.0


def test_startup_fails_on_a_missing_file(tmp_path):
    code, figures, _ = run_post("startup", tmp_path)
    assert code != 0 and "t90_ns" not in figures


# ------------------------------------------------------------------ osc
def osc_case(folder, weak_side):
    time = ngspice_time(4e-9, 0.5e-12)
    phase = 2 * np.pi * 17e9 * time
    weak, strong = 0.10, 0.13
    outp = VDD - 0.25 + (weak if weak_side == "p" else strong) * np.cos(phase)
    outn = VDD - 0.25 - (weak if weak_side == "n" else strong) * np.cos(phase)
    supply = np.full(time.size, VDD)
    current = np.full(time.size, -20e-3)
    write_wrdata(folder / "osc.txt", time, [outp, outn, supply, current])
    tail_a = np.where(time < 2e-9, 3.0e-3, 3.9e-3)
    tail_b = np.full(time.size, 0.08e-3)
    write_wrdata(folder / "osc_tail.txt", time, [tail_a, tail_b])


@pytest.mark.parametrize("weak_side", ["p", "n"])
def test_osc_figures(tmp_path, weak_side):
    osc_case(tmp_path, weak_side)
    code, figures, log = run_post("osc", tmp_path)
    assert code == 0, log
    assert figures["freq_ghz"] == pytest.approx(17.0, rel=1e-4)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.10), abs=0.02)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(50.0, rel=1e-6)
    assert figures["tail_a_start_ma"] == pytest.approx(3.9, abs=1e-3)
    assert figures["tail_b_end_ma"] == pytest.approx(0.08, abs=1e-4)


def test_osc_fails_on_a_cut_tail_file(tmp_path):
    osc_case(tmp_path, "p")
    truncate(tmp_path / "osc_tail.txt")
    code, figures, _ = run_post("osc", tmp_path)
    assert code != 0


# ------------------------------------------------------------------ mismatch spread
def mismatch_case(folder, freqs, vctrl="0.0"):
    for sample, freq in enumerate(freqs, start=1):
        run = folder / "spec" / "osc" / f"tt_vctrl_{vctrl}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"freq_ghz = {freq}\npout_dbm = -7.0\n")


def run_mismatch(folder, samples):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mismatch.py"), str(folder),
                           "--samples", str(samples), "--csv", str(folder / "spread.csv")],
                          capture_output=True, text=True)


def test_mismatch_spread_of_known_samples(tmp_path):
    mismatch_case(tmp_path, [12.0, 12.5, 13.0, 12.5])
    mismatch_case(tmp_path, [23.0, 24.0, 22.0, 23.0], vctrl="1.5")
    result = run_mismatch(tmp_path, 4)
    assert result.returncode == 0, result.stderr
    rows = (tmp_path / "spread.csv").read_text().splitlines()
    low = rows[1].split(",")
    high = rows[2].split(",")
    assert float(low[0]) == 0.0 and float(low[2]) == pytest.approx(12.5)
    assert float(low[3]) == pytest.approx(np.std([12.0, 12.5, 13.0, 12.5], ddof=1), abs=1e-4)
    assert (float(high[5]), float(high[6])) == (22.0, 24.0)


def test_mismatch_fails_on_a_missing_sample(tmp_path):
    mismatch_case(tmp_path, [12.0, 12.5, 13.0])
    result = run_mismatch(tmp_path, 4)
    assert result.returncode != 0 and "samples" in result.stderr


def test_mismatch_fails_on_a_sample_without_a_frequency(tmp_path):
    mismatch_case(tmp_path, [12.0, 12.5, 13.0, 12.5])
    (tmp_path / "spec" / "osc" / "tt_vctrl_0.0_sample_3" / "post.log").write_text("osc: only 2 rising crossings\n")
    result = run_mismatch(tmp_path, 4)
    assert result.returncode != 0 and "freq_ghz" in result.stderr


@pytest.mark.parametrize("freqs", [[12.0, 12.4, 13.1, 11.8], [11.8, 13.1, 12.4, 12.0]])
def test_mismatch_extremes_in_either_order(tmp_path, freqs):
    mismatch_case(tmp_path, freqs)
    result = run_mismatch(tmp_path, 4)
    assert result.returncode == 0, result.stderr
    row = (tmp_path / "spread.csv").read_text().splitlines()[1].split(",")
    assert (float(row[5]), float(row[6])) == (11.8, 13.1)
    assert float(row[4]) == pytest.approx(100 * np.std(freqs, ddof=1) / np.mean(freqs), abs=1e-3)


def test_mismatch_fails_on_a_garbled_frequency(tmp_path):
    mismatch_case(tmp_path, [12.0, 12.5, 13.0, 12.5])
    (tmp_path / "spec" / "osc" / "tt_vctrl_0.0_sample_2" / "post.log").write_text("freq_ghz = 12.5.1\n")
    result = run_mismatch(tmp_path, 4)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_mismatch_fails_on_an_empty_folder(tmp_path):
    result = run_mismatch(tmp_path, 4)
    assert result.returncode != 0 and "no mismatch samples" in result.stderr


# ------------------------------------------------------------------ fine sweep
def finesweep_case(folder, jump_v=None, jump_hz=0.0):
    """Control ramp 0 to 1.5 V from 3 to 153 ns, 12 GHz plus 8 GHz/V, one jump."""
    time = ngspice_time(155e-9, 2e-12)
    control = 1.5 * np.clip((time - 3e-9) / 150e-9, 0, 1)
    freq = 12e9 + 8e9 * control
    if jump_v is not None:
        freq = freq + np.where(control >= jump_v, jump_hz, 0.0)
    diff = 0.3 * np.cos(phase_of(time, freq))
    write_wrdata(folder / "finesweep.txt", time, [VDD - 0.25 + 0.5 * diff, VDD - 0.25 - 0.5 * diff, control])


def test_finesweep_of_a_smooth_ramp(tmp_path):
    finesweep_case(tmp_path)
    code, figures, log = run_post("finesweep", tmp_path)
    assert code == 0, log
    assert figures["step_max_mhz"] == pytest.approx(80.0, abs=6.0)
    assert figures["step_min_mhz"] == pytest.approx(80.0, abs=6.0)
    assert figures["freq_first_ghz"] == pytest.approx(12.04, abs=0.01)
    table = np.loadtxt(tmp_path / "finesweep.csv", delimiter=",", skiprows=1)
    assert table.shape == (150, 2)


@pytest.mark.parametrize("jump_v, jump_hz", [(0.305, 1.2e9), (1.205, -0.5e9)])
def test_finesweep_finds_a_jump(tmp_path, jump_v, jump_hz):
    finesweep_case(tmp_path, jump_v, jump_hz)
    code, figures, log = run_post("finesweep", tmp_path)
    assert code == 0, log
    name = "step_max" if jump_hz > 0 else "step_min"
    # half the jump falls in the bin that holds it and half in the next
    assert figures[f"{name}_mhz"] == pytest.approx(80.0 + jump_hz / 2e6, abs=10.0)
    assert figures[f"{name}_at_v"] in (pytest.approx(jump_v - 0.005), pytest.approx(jump_v + 0.005))


def test_finesweep_fails_on_a_short_run(tmp_path):
    finesweep_case(tmp_path)
    path = tmp_path / "finesweep.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    code, figures, _ = run_post("finesweep", tmp_path)
    assert code != 0 and "step_max_mhz" not in figures
