# Phase-noise bench notes

## 1. Design

The pnoise bench estimates the single-sideband phase noise of the whole transistor circuit at 1 MHz offset, with the oscillator trimmed to 17 GHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate. An impulse sensitivity function (ISF) is measured by charge injection in transient at seven nets of the core and combined with noise densities taken at the operating point and from `.noise`. The bench is a command bench (`python3 benches/pnoise.py`) that signoff runs once for each corner. It builds its own decks from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `cells/hyatune.sp`, works in `$SIGNOFF_DIR` with one folder for each ngspice run, and prints only its figures on standard output. Progress and the reason for any failure go to standard error.

Every deck holds the complete `hyatune` cell with the bench conventions of the Hyatune architecture, section 10: VCC at the corner's supply, VCTRL through 1 kOhm, the PTAT IBIAS source, and 50 Ohm to VCC with 20 fF on each output. Transients start from the DC operating point, and bench currents into both pair inputs (`fap`, `fbp`) are stepped on at t = 0. Each is sized from two operating points so that it moves its input by 1 mV. Transients use gear integration, reltol 1e-4 and a 1 ps maximum step, and save only the two collector nets.

The bench finds every net and device from its connections, so it does not depend on device sizes or names, and it works on an extracted core. Core devices are sorted into noise groups by their terminal nets (`hyatune.pnoise.core_groups`). A device that fits no group or two groups, unequal sides, or a resistor outside the groups stops the bench, unless the resistor ties floating metal through 1 TOhm or more.

## 2. Steps

The bench runs the steps below in order. Any ngspice error, missing output, failed measurement or figure that is not finite stops it with exit code 1, and no figure is printed.

| Step | Runs | What is done |
|------|------|--------------|
| Imbalance | 1 operating point | resistance at both pair inputs, bench currents for 1 mV |
| Trim | 3 to 8 transients of 2.4 ns | VCTRL for 17 GHz by secant steps from 0.6 and 0.9 V, frequency over the last 1.2 ns, 5 MHz tolerance |
| Operating point | 1 | core and driver currents, load and base resistor values (`r_dc` of rppd), tail and follower net voltages |
| Reference | 1 transient | unperturbed crossings, terminal voltages of the weighted devices |
| Check | 1 transient | every node at twice its charge, both ways, far apart; settling of each node |
| ISF | 9 transients | one run for each node, two for the nodes kicked both ways |
| Characteristics | 1 DC sweep | collector and base current of each weighted device against VBE |
| Bias noise | 1 `.noise` deck | frequency-deviation density at 1 MHz, tail and sink densities at the first four harmonics |
| Sum | none | contributions added in power |

The trim simulates VCTRL = 0.6 and 0.9 V first. A range end is simulated only when a secant step reaches it, and 17 GHz beyond that end stops the bench with a message that names the corner and the frequency reached. Frequency must rise with control between the two points nearest the target. The trimmed frequency is checked again on the reference run, which must be within 20 MHz of 17 GHz. The amplitude of the reference must not move by more than 2% between the first injection time (1.2 ns) and its end. At every corner it has settled within 0.1% by 1.2 ns.

## 3. Impulse sensitivity

Each injection is a trapezoidal current pulse (0.2 ps edges, 0.4 ps top) into one net, referred to ground. Every kick of every run lies on one lattice of 12 phases a cycle, counted from 1.2 ns: the runs of the nodes step by whole cycles and one twelfth, and the check run by 12 whole cycles and the lattice step. The kicks of all runs thus fall on the same 12 phases of the reference, and a check kick lands within the accumulated phase of a measured sample. ngspice breaks its time steps at each pulse edge, and two edges a rounding error apart stop it ("timestep too small"). Every pulse is therefore written by one line format with an explicit pulse count, and every run, the reference included, carries all other runs' pulses into a dummy 1 kOhm resistor. All runs then step alike up to their first real kick.

The excess phase is read from the zero crossings of v(colp) - v(coln), found by a cubic through the four samples around each and paired by direction and time with the reference. It is averaged over the last 3 cycles before each injection, and each injection's phase step is the difference of two such levels, because the steps accumulate. Phase zero is a rising zero crossing of the injected run itself. The sensitivity is kept in rad/C, which is the ISF divided by q_max, so no node capacitance has to be defined. The samples are interpolated round the cycle by a periodic cubic spline. Linear interpolation between 12 samples cut the rms of the sharper ISFs by 3 to 5%. The bench prints the rms as `gamma_rms_<node>` in rad/pC, and a white current of density i_n^2 gives

L = 10 log10( Gamma_rms^2 i_n^2 / (2 (2 pi f_off)^2) ), with Gamma in rad/C.

Injection is single-ended on the p side, and each density is doubled for the n side. A source between two nets acts through the difference of their ISFs, formed on a common phase grid. The nodes and their charges are listed below.

| Node | Net | Charge (fC) | Kicked | Sources that act through it |
|------|-----|-------------|--------|-----------------------------|
| colp | `xdut.colp` | 1 | once | load, both base resistors, both pair collectors, cascode base, driver base |
| bfa | fast follower base | 0.15 | once | fast base resistor, fast follower base |
| fap | `xdut.fap` | 1 | once | fast follower collector and base, pair A base, fast sink |
| taila | `xdut.itaila` | 2 | once | pair A, tail A |
| tailb | `xdut.itailb` | 2.5 | once | pair B, tail B |
| fbp | `xdut.fbp` | 1.5 | both ways | slow follower collector and base, pair B base, slow sink |
| bfb | slow follower base | 0.05 | both ways | slow base resistor, slow follower base |

The follower bases carry only a few fF, so 0.1 fC moves them by tens of mV and they take small charges. The slow follower base is nonlinear even so. At ss_cold its steps at 0.1 fC and 0.2 fC differed by 24% of their rms, and at 0.05 and 0.1 fC by 11%, almost all of it in one direction whatever the phase, which is the mark of a square term. That node and the slow follower output are therefore kicked in two runs of opposite sign, and half the difference of the two steps is used, which keeps the odd part and drops the square term.

### 3.1 Check run and spacing

The check run comes first after the reference. It kicks every node at twice its charge in pairs of opposite sign at one phase, 12 cycles apart, two pairs a node half a cycle apart on the lattice. By 12 cycles every mode that an injection starts has died out at every corner. The pairs keep the phase accumulated over the run small, so every check kick lands within a few mrad of a lattice phase. From each check kick the bench reads how far the level after 6, 8 and 10 cycles still lies from the settled one. Each node's own run takes the shortest of these spacings whose error is under 3% of the node's rms check step, and the longest when none is. The spacing thus follows the slow ringing of the return paths, which decays by about 0.55 a cycle at ss_cold and much faster at the ff corners. The log names each node's spacing and its error.

Linearity is then checked at the check kicks' own phases. Half the difference of each pair, halved again for the doubled charge, is compared with the node's ISF times its charge. For a node kicked one way this difference is the square term that its ISF carries, and for a node kicked both ways it is the growth of the cubic term. The rms change is taken against the ISF's own rms, so that a point near a zero of the ISF does not read as a large change, and a change of more than 10% at any node stops the bench. Because the check steps are settled and the node runs are not quite, the check covers the spacing's error too. The drift of the phase inside each averaging window (the last cycle against the whole window) is printed as `isf_settling_pct`, the worst node's rms drift against its rms step.

## 4. Noise sources

The core's densities are taken from the operating point: thermal noise 4kT/R with R the rppd's `r_dc` at the corner's temperature, and shot noise 2qI from the npn13G2 currents. Each acts through the ISF as a white current. The table lists the groups.

| Figure | Source | Density | ISF |
|--------|--------|---------|-----|
| `l1m_core_load_dbc` | load resistor | 4kT/R_L | colp |
| `l1m_core_base_fast_dbc` | fast base resistor R_BF | 4kT/R_BF | colp - bfa |
| `l1m_core_base_slow_dbc` | slow base resistor R_BS | 4kT/R_BS | colp - bfb |
| `l1m_core_pair_a_dbc` | pair A collector and base | 2qI_C, 2qI_B | colp - taila, fap - taila |
| `l1m_core_pair_b_dbc` | pair B collector and base | 2qI_C, 2qI_B | colp - tailb, fbp - tailb |
| `l1m_core_cascode_dbc` | cascode base | 2qI_B | colp |
| `l1m_core_follower_fast_dbc` | fast follower collector and base | 2qI_C, 2qI_B | fap, bfa - fap |
| `l1m_core_follower_slow_dbc` | slow follower collector and base | 2qI_C, 2qI_B | fbp, bfb - fbp |
| `l1m_driver_dbc` | driver input base | 2qI_B | colp |
| `l1m_tail_white_dbc` | tails and sinks near the harmonics | `.noise` at 17 to 68 GHz | taila, tailb, fap, fbp, harmonics 1 and up |
| `l1m_tail_fm_dbc` | mirror, sinks and bias cell at 1 MHz | `.noise`, frequency deviation | none (FM) |
| `l1m_ctrl_dbc` | converter and reference A at 1 MHz | `.noise`, frequency deviation | none (FM) |
| `l1m_source_dbc` | 1 kOhm control source | `.noise`, frequency deviation | none (FM) |

The shot noise of the pairs and followers follows their current over the cycle. Each device's collector and base current at every phase is read from a DC sweep of the same device (without self-heating) at the base-emitter voltage that the reference run averages at that phase, with the mean collector-emitter voltage. The waveform is scaled so that its mean is the operating point's current, and a scale outside 0.5 to 2 stops the bench. A density 2q i(phi) through Gamma(phi) acts as 2q I through Gamma(phi) sqrt(i(phi)/I). `l1m_dbc` uses these weighted densities. `l1m_stationary_dbc` is the same sum with stationary densities, for comparison. `model_l1m_core_dbc` is the sum of the core, tail-white and driver lines alone, and `model_sf_core_hz2` the white frequency noise 2 f_off^2 10^(L/10) that gives it, which the Verilog-A model takes as sf_core; the converter and the bias lines at 1 MHz reach the model through vn_ctrl, and the control source is left to the deck that uses the model.

The bias and control path are simulated in their own `.noise` deck. It places `hyatune_vi`, `hyatune_bias` and `hyatune_mirror` as `hyatune` does, holds the tail and follower nets with 0 V sources at the whole circuit's operating-point voltages, and loads `vcas` and `bdrv` with the base currents that the core and driver draw there. Current-controlled sources sum each tail and sink current times its sensitivity into one output, so that noise shared by the outputs (the converter, the references, the bias cell) adds as it does in the oscillator. The sensitivities (Hz/A) are the means of the tail and follower ISFs divided by 2 pi, printed as `k_<node>_ghz_ma`. The output density at 1 MHz is in Hz/rtHz, and L = S_df / (2 f_off^2). ngspice's listing of each device splits it among the converter with reference A, the 1 kOhm source and everything else. The listed devices must add up to the total within 1%, and every density must be finite and not negative. The white noise of the tails and sinks near the harmonics is weighted harmonic by harmonic with their densities at 17, 34, 51 and 68 GHz, the last held for higher harmonics. The DC term of those ISFs is left out there, because the FM path covers it.

## 5. Assumptions

The estimate rests on the points below.
- `.noise` works on the DC operating point and ignores the oscillation. The bias blocks see the core's DC voltages, not their average under oscillation.
- The pair's collector noise reaches `colp` through the cascode with unity current gain, and the cascode's own collector noise circulates through its emitter and is left out.
- Left out as small: base spreading resistance of the pair and followers, flicker noise of the core devices, noise on `vcas` and `bdrv`, the driver tail, the output loads and the supply.
- Both halves of the core are alike, so the n side gives the same rms as the p side. The 1 mV imbalance and mismatch are ignored there.
- The ISF is taken from a pulse of 0.6 ps, about 1% of the cycle, which smooths it negligibly.

Note that the follower bases are internal nets of the core, reached by their hierarchical names. On an extracted core they must be labelled in the layout.

## 6. Figures

The figures below are printed by the bench on the whole circuit, with the core and mirror extracted, by `signoff sim signoff/hyatune.toml pnoise --corner C --samples 0 -j 1`.

The table lists every printed figure at each corner, with the CPU time of its ngspice runs.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `l1m_dbc` | -73.04 | -73.80 | -72.07 | -72.88 | -72.96 |
| `l1m_stationary_dbc` | -72.87 | -74.09 | -72.22 | -72.72 | -72.75 |
| `l1m_core_dbc` | -75.10 | -74.58 | -73.22 | -74.79 | -75.59 |
| `l1m_tail_dbc` | -78.87 | -82.38 | -79.32 | -78.54 | -78.29 |
| `l1m_ctrl_dbc` | -83.37 | -93.52 | -87.16 | -84.08 | -81.55 |
| `l1m_source_dbc` | -89.48 | -93.00 | -90.76 | -93.69 | -89.56 |
| `l1m_driver_dbc` | -101.55 | -100.41 | -100.48 | -104.09 | -102.87 |
| `l1m_core_load_dbc` | -86.45 | -88.45 | -86.72 | -85.35 | -85.92 |
| `l1m_core_base_fast_dbc` | -80.58 | -79.43 | -77.93 | -86.11 | -85.26 |
| `l1m_core_base_slow_dbc` | -94.04 | -91.41 | -92.31 | -81.40 | -83.31 |
| `l1m_core_pair_a_dbc` | -79.39 | -78.68 | -77.29 | -82.12 | -82.05 |
| `l1m_core_pair_b_dbc` | -84.55 | -93.03 | -88.24 | -79.77 | -81.13 |
| `l1m_core_cascode_dbc` | -107.44 | -105.09 | -106.82 | -111.24 | -108.28 |
| `l1m_core_follower_fast_dbc` | -83.85 | -81.54 | -80.73 | -89.79 | -88.51 |
| `l1m_core_follower_slow_dbc` | -94.92 | -97.02 | -98.23 | -85.51 | -86.94 |
| `l1m_tail_fm_dbc` | -79.97 | -85.59 | -81.12 | -79.62 | -79.22 |
| `l1m_tail_white_dbc` | -85.38 | -85.21 | -84.01 | -85.11 | -85.43 |
| `trim_vctrl_v` | 0.79 | 1.17 | 1.07 | 0.56 | 0.48 |
| `trim_freq_ghz` | 17.00 | 17.00 | 17.00 | 17.01 | 17.01 |
| `kvco_ghz_v` | 11.14 | 6.81 | 10.24 | 7.94 | 10.75 |
| `k_taila_ghz_ma` | 1.79 | 0.32 | 0.99 | 2.98 | 2.14 |
| `k_tailb_ghz_ma` | -0.56 | -0.98 | -1.55 | 0.24 | 0.03 |
| `k_fap_ghz_ma` | 1.30 | 1.27 | 1.70 | 0.45 | 0.53 |
| `k_fbp_ghz_ma` | -0.62 | -0.39 | -0.70 | 0.34 | -0.19 |
| `gamma_rms_colp` | 28.59 | 21.71 | 31.46 | 33.77 | 26.56 |
| `gamma_rms_bfa` | 117.17 | 117.47 | 166.75 | 84.17 | 72.72 |
| `gamma_rms_fap` | 26.13 | 26.11 | 34.46 | 13.55 | 14.76 |
| `gamma_rms_taila` | 12.56 | 5.24 | 10.03 | 19.16 | 13.92 |
| `gamma_rms_tailb` | 4.21 | 6.24 | 10.00 | 4.18 | 2.36 |
| `gamma_rms_fbp` | 11.16 | 5.42 | 7.91 | 27.00 | 20.96 |
| `gamma_rms_bfb` | 47.01 | 29.68 | 37.11 | 140.51 | 98.01 |
| `isf_linearity_pct` | 5.41 | 7.72 | 6.73 | 9.38 | 6.56 |
| `isf_settling_pct` | 1.02 | 2.02 | 1.77 | 1.43 | 1.24 |
| CPU (s) | 335 | 498 | 375 | 438 | 344 |

The estimate misses the specification's limit of -78 dBc/Hz at every corner. Within the core the pair A collector, the fast base resistor R_BF and the fast follower lead at tt and the ss corners, and at ff_cold the slow path's base resistor and pair B take their place. The largest bias contribution is the FM of the mirror and bias cell.

## 7. CPU time

CPU time is that of the ngspice runs, as the bench prints it at the end of its log. The cap is 10 minutes a run on one thread.

The CPU time of each corner is in the last row of the table in section 6. The spacings that the check run picks set most of the difference: at ss_hot five nodes take 8 or 10 cycles, at tt one node takes 8.

The whole bench at tt took 335 s of CPU with a 1 ps maximum step and 830 s with 0.5 ps, on one netlist. The 1 ps step trims 4 mV higher (about 40 MHz of numerical frequency error). It moves `l1m_dbc` by 0.01 dB and every core and tail figure by 0.26 dB or less, and `l1m_ctrl_dbc` by 0.35 dB, 10 dB below the total.

## 8. Failures met

The failures below were met while the bench was brought to the two-path core. Each is listed with its cause and the fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| ISF changed 12% at ss_hot and 40% at ss_cold when the charge doubled | three causes mixed: linear interpolation between 12 samples, check kicks pushed off the measured phases by the phase they had accumulated, and a square term at the slow follower base | spline interpolation, check kicks in opposite pairs on the lattice's phases, both-way kicks at `fbp` and `bfb` |
| Phase of some nodes still moved 5 to 10% of a step when the next kick came at ss corners | slow ringing of the slow return path, decaying by about 0.55 a cycle | spacing of 6, 8 or 10 cycles for each node, from the check run |
| "Timestep too small" at the first check kick at ss_hot | a kick written with its own start time fell a rounding error from a dummy pulse's edge | every pulse written by one format, with a pulse count, and carried by every run |
| A run took over 10 minutes at the ss corners | 0.5 ps maximum step, 2 ns settling before the injections, 3 ns trim runs | 1 ps step, 1.2 ns settling, 2.4 ns trim runs |
