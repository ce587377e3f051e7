# Hyatune measurement notes

## 1. Design

The package `hyatune` holds the product measurements that the bench scripts and the sizing tables apply to ngspice output. They are plain NumPy and never call the simulator. Two modules make it up. `hyatune.measure` turns waveforms, loop sweeps and noise figures into numbers, and `hyatune.readers` loads the text files that ngspice writes. Both raise `BadInput` for anything that can't be measured, and the waveform measures raise `NoOscillation` where nothing oscillates, so a dead circuit stops a frequency bench with an error instead of printing 0 GHz (Design review of the plan, R13).

## 2. Waveform measures

Every waveform measure takes a time axis and a value of equal length, with time rising strictly, and an optional window from `start` to `stop` in seconds. Uneven time steps, as ngspice leaves them, are expected. The table below gives each result with its units and conventions.

| Function | Result | Convention |
|----------|--------|------------|
| `frequency` | Hz | mean over whole periods between the first and last rising crossings of the mid-swing level; a crossing counts only after the value has dipped 10% of the half swing below the level; `NoOscillation` below 10 mV peak-to-peak or with fewer than four periods |
| `amplitude` | V | half the peak-to-peak value |
| `fundamental` | complex V | weighted least-squares fit of offset, cosine and sine over the last whole periods of the window; the waveform is Re(V1 exp(j 2 pi f t)) with t the time axis as given, so a sine reads -j |
| `power_dbm` | dBm | abs(V1)^2 / (2 R) into `load_ohm` (50 Ohm by default); minus infinity for a fundamental of exactly zero |
| `weakest_power_dbm` | dBm | the lowest of `power_dbm` over several outputs |
| `phase_difference` | degrees in [0, 360) | phase of b relative to a; positive means b leads, so a delay of b by a tenth of a period reads 324, swapping a and b gives 360 less the angle, and complementary outputs read 180 |
| `mean_over` | units of the value | trapezoid time average over the samples given |
| `envelope` | V at window centres | half the peak-to-peak value in one-period windows a quarter period apart, after the offset and slope fitted with the first five harmonics are taken out |
| `startup_time` | s | see section 3 |

The frequency given to `fundamental`, `power_dbm` and `phase_difference` should be the one that `frequency` measured on the same window. Over the 34 periods of a 2 ns window at 17 GHz, a 1% error in it loses 17% of the amplitude.

## 3. Start-up time

`startup_time` returns the time from which the envelope stays at or above `threshold` (0.9) times the final amplitude. The final amplitude is the median envelope over the last `final_window` (2 ns) of the run, and the crossing is interpolated between envelope windows. The offset and slope of each window are fitted together with its first five harmonics and taken out before the peak-to-peak is read, so a supply ramp inside a window is not read as swing. Peak-to-peak is kept rather than the fitted fundamental, because the fundamental of a clipped wave whose frequency was still settling beat against the window and read a start-up 5.5 ns late in a whole-circuit run (a test with a drifting clipped wave covers it), and a short spike where the ramp ends can't pass the test because the envelope must stay above the level to the end of the run.

A run with less than 10 mV peak-to-peak or fewer than four periods in its final window returns infinity, and so does a run whose envelope is below the level at its end (a decaying or latched output). Infinity fails any limit and is never mistaken for a fast start. A run already at full amplitude returns its first time point.

## 4. Loop crossing

`crossing_180` returns the first frequency above 5 GHz where the phase has turned 180 degrees from its first value, with the magnitude there, or None where the phase never turns that far. Frequency is interpolated in log scale and gain linearly. The phase must be unwrapped, and a step of more than 180 degrees between points is refused as wrapped, because a wrapped phase gave a false crossing at 0.139 GHz against the true 101 GHz (Design review of the plan, R12). The crossing's own direction sets the interpolation target, so a phase that later swings back past its start still gives the right frequency.

## 5. Impulse sensitivity and phase noise

The impulse-sensitivity function follows Hajimiri and Lee. A charge dq injected at oscillator phase phi moves the phase by Gamma(phi) dq / q_max, where q_max is the node capacitance times the maximum swing. The functions below take SI units and radians.

| Function | Inputs | Result |
|----------|--------|--------|
| `phase_shift` | rising-crossing times of the reference and perturbed runs, injection time | excess phase in radians; a later perturbed crossing is a delay and reads negative |
| `isf_from_injection` | injection phases in [0, 2 pi), phase shifts, dq, q_max | `Isf(gamma, rms, dc)` with samples in the given order, rms and mean over one cycle (periodic trapezoid weights); dc is half of the Fourier c0 |
| `phase_noise` | `WhiteSource` and `FmSource` entries, offset in Hz | `PhaseNoise(total, parts)` in dBc/Hz |

`phase_shift` pairs each reference crossing after the injection with the nearest perturbed crossing and refuses a shift of a quarter period or more, where the pairing would be ambiguous. In `phase_noise` a `WhiteSource(name, gamma_rms, current_psd, q_max)` gives Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi offset)^2), with `current_psd` in A^2/Hz. An `FmSource(name, sensitivity, density)` gives (K s_n)^2 / (2 offset^2), with K in Hz per unit and s_n in units per rtHz at the offset. Sources are taken as uncorrelated and add in power. The result is an estimate in the 1/f^2 region and says nothing of correlated or cyclostationary noise.

## 6. Readers

`read_wrdata(path, columns)` reads an ngspice `wrdata` file of `columns` vectors and returns the scale and an array of shape (columns, points). ngspice-45 writes the scale before every vector unless `wr_singlescale` is set, and then `single_scale=True` is required, because the column count alone can't tell the layouts apart. A `wr_vecnames` title line is allowed. With `complex_values=True` each vector takes a real and an imaginary column. In the paired layout every scale column must equal the first, which catches a file of another layout. `read_csv(path, columns=2)` reads comma-separated numbers below an optional title line.

Both raise `BadInput`, with the path and where it applies the line number, for a missing or unreadable file, an empty file, a title line without data, a last line without its line end (a writer that was stopped), a row of the wrong width, a blank line inside the data, a token that is not a number and a value that is not finite. Neither returns part of a file.

## 7. Tests

The tests in `tests/` use synthetic waveforms with known answers, sampled at uneven steps from a fixed seed, and the small files in `tests/cases/`, which `tests/cases/make_cases.py` generates. One test checks that the files match a fresh run of that script, and one runs ngspice on a three-line deck to check the `wrdata` layouts against the simulator itself, so it fails where ngspice is missing. `python3 -m pytest -q tests` was run on the committed project and gave 77 passed, the cases of the phase-noise bench's injection timing (`tests/test_injection.py`) among them.
