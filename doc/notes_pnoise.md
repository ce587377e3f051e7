# Phase-noise bench notes

## 1. Design

The pnoise bench estimates the single-sideband phase noise of the whole transistor circuit at 1 MHz offset, with the oscillator trimmed to 17 GHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate. An impulse sensitivity function (ISF) is measured by charge injection in transient and combined with noise densities taken at the operating point and from `.noise`. The bench is a command bench (`python3 benches/pnoise.py`) that signoff runs once for each corner. It builds its own decks from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `cells/hyatune.sp`, works in `$SIGNOFF_DIR` with one folder for each ngspice run, and prints only its figures on standard output. Progress and the reason for any failure go to standard error.

Every deck holds the complete `hyatune` cell with the bench conventions of the Hyatune architecture, section 10: VCC at the corner's supply, VCTRL through 1 kOhm, the PTAT IBIAS source, and 50 Ohm to VCC with 20 fF on each output. Transients start from the DC operating point, where self-heating is settled, and a bench current into the pair input `fop` is stepped on at t = 0. It is sized from two operating points at VCTRL = 0.75 V so that it moves `fop` by 1 mV (about 60 uA at tt). Transients use gear integration, reltol 1e-4 and a 0.5 ps maximum step, and save only the two collector nets.

## 2. Steps

The bench runs the steps below in order. Any ngspice error, missing output, failed measurement or figure that is not finite stops it with exit code 1, and no figure is printed.

| Step | Runs | What is done |
|------|------|--------------|
| Imbalance | 1 operating point | resistance at `fop`, bench current for 1 mV |
| Trim | 3 to 8 transients of 3 ns | VCTRL for 17 GHz by secant steps from 0.5 and 1.0 V, frequency over the last 1.5 ns, 5 MHz tolerance |
| Operating point | 1 | core and driver device currents, load and base resistor values (`r_dc` of rppd), tail and follower net voltages |
| Sensitivity | 2 transients of 3 ns | K of frequency to the tail current (+40 uA) and to each follower sink (+20 uA), against the last trim run |
| Bias noise | 1 `.noise` deck | frequency-deviation density at 1 MHz, tail and sink densities at the first four harmonics |
| ISF | 9 transients | reference, one run for each of four nodes with 16 injections, one run for each node with 8 injections at twice the charge |
| Sum | none | contributions added in power |

The trim first simulates VCTRL = 0.5 and 1.0 V. A range end is simulated only when a secant step reaches it, and 17 GHz beyond that end stops the bench with a message that names the corner and the frequency reached. Frequency must rise with control between the two points nearest the target. The trimmed frequency is checked again on the ISF reference run, which must be within 20 MHz of 17 GHz.

## 3. Impulse sensitivity

Each injection is a trapezoidal current pulse (0.2 ps edges, 0.4 ps top) into one net, referred to ground. The first comes at 2 ns and the next follow every 8 + 1/16 cycles, so 16 injections step through one cycle while each phase step settles within about 5 cycles. The reference run carries the same pulse into a separate 1 kOhm dummy resistor, so that both runs place their time steps alike. Before the first injection the crossings of the two runs agreed exactly in every run checked.

The excess phase is read from the zero crossings of v(colp) - v(coln), found by a cubic through the four samples around each and paired by count with the reference. It is averaged over the last 3 cycles before each injection, and each injection's phase step is the difference of two such levels, because the steps accumulate. Phase zero is a rising zero crossing of v(colp) - v(coln) in the injected run itself. The sensitivity is kept in rad/C, which is the ISF divided by q_max, so no node capacitance has to be defined. The bench prints its rms as `gamma_rms_<node>` in rad/pC, and a white current of density i_n^2 gives

L = 10 log10( Gamma_rms^2 i_n^2 / (2 (2 pi f_off)^2) ), with Gamma in rad/C.

Injection is single-ended on the p side, and each density is doubled for the n side. A differential injection would lose the even-harmonic part of the ISF, and the sources that sit between two nets need the ISF of each net. Such a source acts through the difference of the two ISFs, formed on a common phase grid after periodic interpolation. The nodes and their charges are listed below.

| Node | Net | Charge (fC) | Sources that act through it |
|------|-----|-------------|-----------------------------|
| colp | `xdut.colp` | 1 | load, base resistor, pair collector (through the cascode), cascode base, driver base |
| bfp | `xdut.xcore.bfp` | 0.05 | base resistor, follower base |
| fop | `xdut.fop` | 1 | follower collector and base, pair base, follower sink |
| tail | `xdut.itail` | 1 | pair collector and base, tail current |

The bfp net carries only a few fF and is bootstrapped by the follower, so it takes a twentieth of the charge. At 1 fC one injection there moved the phase by 0.5 rad. Linearity is checked on the first 8 injections repeated at twice the charge. The doubled run's steps are compared with the single run's ISF at the same phases, and a change of more than 10% at any node stops the bench.

## 4. Noise sources

The core's densities are taken from the operating point: thermal noise 4kT/R with R the rppd's `r_dc` at the corner's temperature, and shot noise 2qI from the npn13G2 currents. Each acts through the ISF as a white current. The table lists the sources.

| Figure | Source | Density | ISF |
|--------|--------|---------|-----|
| `l1m_core_load_dbc` | load resistor | 4kT/R_L | colp |
| `l1m_core_base_dbc` | base resistor R_B | 4kT/R_B | colp - bfp |
| `l1m_core_pair_dbc` | pair collector and base | 2qI_C, 2qI_B | colp - tail, fop - tail |
| `l1m_core_cascode_dbc` | cascode base | 2qI_B | colp |
| `l1m_core_follower_dbc` | follower collector and base | 2qI_C, 2qI_B | fop, bfp - fop |
| `l1m_driver_dbc` | driver input base | 2qI_B | colp |
| `l1m_tail_white_dbc` | tail and follower sinks near the harmonics | `.noise` at 17 to 68 GHz | tail, fop, harmonics 1 and up |
| `l1m_tail_fm_dbc` | mirror, sinks and bias cell at 1 MHz | `.noise`, frequency deviation | none (FM) |
| `l1m_ctrl_dbc` | converter and reference A at 1 MHz | `.noise`, frequency deviation | none (FM) |
| `l1m_source_dbc` | 1 kOhm control source | `.noise`, frequency deviation | none (FM) |

The bias and control path are simulated in their own `.noise` deck. It places `hyatune_vi`, `hyatune_bias` and `hyatune_mirror` as `hyatune` does, holds the tail and follower nets with 0 V sources at the whole circuit's operating-point voltages, and loads `vcas` and `bdrv` with the base currents that the core and driver draw there. Current-controlled sources sum K_tail i_tail + K_follower (i_p + i_n) / 2 into one output, so that noise shared by the three outputs (the converter, the references, the bias cell) adds as it does in the oscillator. The output density at 1 MHz is in Hz/rtHz, and L = S_df / (2 f_off^2). ngspice's listing of each device splits it among the converter with reference A (the diode on `ispan` and its degeneration, found from the netlist), the 1 kOhm source and everything else. The listed devices must add up to the total within 1%, and every density must be finite and not negative. The white noise of the tail and the sinks near the harmonics is weighted harmonic by harmonic, with the tail and sink densities at 17, 34, 51 and 68 GHz, the last held for higher harmonics. The DC term of those two ISFs is left out there, because the FM path covers it.

The tail and follower K are measured by transient, but the mean of each ISF predicts them too. At tt they agree within 2% for the tail and 6% for the followers, which checks the injection measurement against an independent one.

## 5. Assumptions

The estimate rests on the points below.
- `.noise` works on the DC operating point and ignores the oscillation. The bias blocks see the core's DC voltages, not its average under oscillation.
- Densities are stationary, from time-averaged currents. Weighting the collector shot noise by the collector-current waveform of a reference run (stand-in bias blocks, same core) lowered the pair's part by 0.8 dB and the followers' part by 1.8 dB, so the stationary figure is believed pessimistic by about 1 dB.
- The pair's collector noise reaches `colp` through the cascode with unity current gain, and the cascode's own collector noise circulates through its emitter and is left out.
- Left out as small: base spreading resistance of the pair (about 4 Ohm a side, 0.26 nV/rtHz) and of the follower (2% beside R_B), flicker noise of the core devices, noise on `vcas` and `bdrv`, the driver tail, the output loads and the supply.
- Both halves of the core are alike, so the n side gives the same rms as the p side. The 1 mV imbalance and mismatch are ignored there.
- The white densities of the tail and sinks come from `.noise` at the operating point up to 68 GHz.

Note that the internal net `bfp` is reached by its hierarchical name. On an extracted core it must be labelled in the layout, and its flattened name may differ.

## 6. Figures at tt

The figures below are from `signoff run signoff/hyatune.toml` on the committed cells (schematics with estimated wire loads), as printed by the bench at tt.

| Figure | Value | Unit |
|--------|-------|------|
| `l1m_dbc` | -73.06 | dBc/Hz |
| `l1m_core_dbc` | -73.81 | dBc/Hz |
| `l1m_core_base_dbc` | -77.02 | dBc/Hz |
| `l1m_core_follower_dbc` | -78.46 | dBc/Hz |
| `l1m_core_pair_dbc` | -82.05 | dBc/Hz |
| `l1m_core_load_dbc` | -88.96 | dBc/Hz |
| `l1m_core_cascode_dbc` | -110.30 | dBc/Hz |
| `l1m_tail_dbc` | -81.24 | dBc/Hz |
| `l1m_tail_fm_dbc` | -85.32 | dBc/Hz |
| `l1m_tail_white_dbc` | -83.40 | dBc/Hz |
| `l1m_ctrl_dbc` | -96.65 | dBc/Hz |
| `l1m_source_dbc` | -99.93 | dBc/Hz |
| `l1m_driver_dbc` | -105.65 | dBc/Hz |
| `trim_vctrl_v` | 0.724 | V |
| `trim_freq_ghz` | 17.004 | GHz |
| `kvco_ghz_v` | 3.49 | GHz/V |
| `k_tail_ghz_ma` | 0.329 | GHz/mA |
| `k_follower_ghz_ma` | 2.26 | GHz/mA, each sink |
| `gamma_rms_colp` | 20.2 | rad/pC |
| `gamma_rms_bfp` | 280 | rad/pC |
| `gamma_rms_fop` | 35.0 | rad/pC |
| `gamma_rms_tail` | 5.76 | rad/pC |
| `isf_linearity_pct` | 2.2 | % |

The estimate misses the specification's limit of -78 dBc/Hz by 4.9 dB, and the stretch row of -84 dBc/Hz by 10.9 dB. The core gives most of it, and within the core the base resistors R_B and the followers' collector shot noise lead. The noise voltage of R_B (about 4.8 nV/rtHz at 1.4 kOhm) sits in series with the loop at the follower base, where the sensitivity is 14 times that of the collector. The phase-noise budget of the Hyatune architecture, section 9, gives the core -88 dBc/Hz and does not count R_B. The largest bias contribution is the IBIAS reference resistor in the bias cell, followed by the mirror's tail reference.

## 7. CPU time

CPU time is that of the ngspice runs, as the bench prints it at the end of its log, in the `.ci/run` of the committed project. Schematic cells with MOS devices make the whole circuit about 4.2 s of CPU per ns of transient.

| Corner | Result | CPU (s) |
|--------|--------|---------|
| tt | figures of section 6 | 317 |
| ss_hot | stops: 15.07 GHz at VCTRL 1.5 V | |
| ss_cold | stops: 16.82 GHz at VCTRL 1.5 V | |
| ff_cold | stops: 18.29 GHz at VCTRL 0 V | |
| ff_hot | stops: 17.26 GHz at VCTRL 0 V | |

A corner that stops runs only its trim transients (42 to 49 s in the development runs). A run that trims in range takes 3 to 8 trim transients, so the longest is about 420 s, inside the 480 s target.

## 8. Failures met

The failures below were met while the bench was written. Each is listed with its cause and the fix.

| Failure | Cause | Fix |
|---------|-------|-----|
| Signoff stops with "the netlist holds no subcircuit hyatune_driver" | the bench's `cell` names only `hyatune_core`, so `$SIGNOFF_NETLIST` holds only the core | the configuration lists all five blocks in the bench's `cell` |
| One injection run sat latched at v(colp) - v(coln) = +0.54 V from 80 ps on, and its crossings did not pair | not found: ten reruns of the same deck oscillated, and an operating point with the collectors set near that state returned to the balanced one | every injection run must oscillate within 1% of the trimmed frequency, or the bench stops |
| Phase steps of 0.5 rad at `bfp`, injection phases bunched | 1 fC on a few fF is not small | 0.05 fC at `bfp` |
| First full run with the real blocks took 579 s of CPU | MOS devices in the converter and bias cell | 16 injections, 2 ns settling, 3 ns trim runs from inside the range, linearity on 8 injections |
| Linearity read 4.9% at `colp` | the doubled run's larger accumulated phase puts its injections at other phases | compare at the same phases by interpolating the single run's ISF |
| `.noise` values missing | a noise run over several frequencies leaves the integrated plot current | refer to the spectral plots by name (`noise1`, `noise3`) |
| 17 GHz out of range at every corner but tt | the whole circuit spans 12.1 to 15.1 GHz at ss_hot, 12.9 to 16.8 GHz at ss_cold and starts at 18.3 and 17.3 GHz at ff_cold and ff_hot | none in the bench; the row stays unmet at those corners |

Before the blocks existed the bench was developed on stand-ins of `hyatune_vi`, `hyatune_mirror` and `hyatune_bias` built from ideal sources, outside the project. Checks made there and not repeated on the real blocks: the superposition of two node ISFs matched a floating injection between `colp` and `bfp` within 0.1%, and a 0.25 ps maximum step changed the `bfp` ISF by 0.2%.
