# Hyatune

Hyatune is a wide-tuning differential voltage-controlled oscillator for the local-oscillator path of a K-band transceiver, in IHP SG13G2 on a 2.5 V supply. Its core is a single-stage regenerative loop: a cascoded npn13G2 pair whose emitter followers return each output to its own side of the pair, with no intentional inductor or capacitor. A series rppd resistor in each follower base makes the follower's output inductive, and the cell's poles and the cascode's right-half-plane zero supply the remaining 180 degrees. The follower currents tune the frequency. Around the core sit a MOS-input voltage-to-current converter, npn13G2 current mirrors, a bias cell and a degenerated differential driver into two 50 Ohm outputs.

This is the first cut, at transistor level from the schematic. It covers 16.0 to 18.0 GHz at the typical corner, but not yet at every corner.

## 1. Block diagram

```
                 VCC 2.5 V
                    |
 VCTRL --1k--> [ vi ] --ispan--> [ mirror ] --itail, iefp, iefn--> [ core ] --colp, coln--> [ driver ] --> OUTP, OUTN
                                     ^                               ^  |fop,fon
 IBIAS (PTAT) --> [ bias ] --ifloor--+---- vcas, vcasf --------------+  +--> inp,inn (closed in hyatune)
```

| Cell | File | Contents |
|------|------|----------|
| hyatune_vi | cells/hyatune_vi.sp | p-channel gate follower into a 440 Ohm rppd, n-channel path for the top of the range |
| hyatune_mirror | cells/hyatune_mirror.sp | reference A (span) and reference B (floor), cascoded follower sinks, tail reference and four tail devices |
| hyatune_core | cells/hyatune_core.sp | pair (3 x Nx = 10 a side), cascodes, 130 Ohm loads, 1.4 kOhm R_B, Nx = 3 followers |
| hyatune_driver | cells/hyatune_driver.sp | degenerated pair (5 Ohm), 50 Ohm loads, 10 mA tail with a 0.4 V series drop |
| hyatune_bias | cells/hyatune_bias.sp | IBIAS reference, floor and driver bias through a p-channel mirror, vcas and vcasf |
| hyatune | cells/hyatune.sp | top level, loop closure fop to inp and fon to inn, supply bypass |

The ports of `hyatune` are VCC, GND, VCTRL (0 to 1.5 V through 1 kOhm), IBIAS (100 uA at 27 C, PTAT, into the pin), OUTP and OUTN (collectors with 50 Ohm on chip, seeing 50 Ohm off chip and 20 fF of pad).

## 2. Results

The table gives every row of the specification. Figures come from one `signoff run signoff/hyatune.toml` of the committed design, on the schematic with estimated wire loads; none comes from a drawn or extracted layout, because no block is drawn yet. The worst value is over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and both ends of the control range unless the row names fewer.

| Row | Limit | tt | Worst, where | Status |
|-----|-------|----|--------------|--------|
| fmin_tt | at most 16.0 GHz | 14.86 | tt only | met |
| fmax_tt | at least 18.0 GHz | 19.20 | tt only | met |
| fmin | at most 16.0 GHz | 14.86 | 18.40, ff_cold | open |
| fmax | at least 18.0 GHz | 19.20 | 15.06, ss_hot | open |
| monotonic | at least 10 MHz | 299.7 | 207.2, ss_cold | met |
| loop_gain | at least 2.0 | 1.63, 2.61 | 1.54, ff_hot VCTRL 0 | open |
| startup | at most 3 ns | 0.70, 0.72 | 2.50, ss_cold VCTRL 1.5 | met |
| vce_max | at most 1.5 V | 1.38 | 1.467, ff_cold | met |
| pout | at least -10 dBm | -6.80, -6.24 | -8.59, ff_cold VCTRL 0 | met |
| phase | 175 to 185 deg | 179.96 | 179.95, ff_cold | met |
| phase_mismatch | 175 to 185 deg | 179.09 to 180.56 | 30 seeds at tt | met |
| phase_noise | at most -78 dBc/Hz | -73.06 | no figure at four corners | open |
| phase_noise_stretch | at most -84 dBc/Hz | -73.06 | tt only | stretch, missed |
| ctrl_noise | at most 10 nV/rtHz | 5.96 to 6.37 | 8.94, ss_hot VCTRL 1.5 | met |
| power | at most 90 mW | 66.9, 82.5 | tt only | met |
| model_agreement | at most 3% | none | model not built | open |

Where the tt column has two values they are at VCTRL 0 and 1.5 V. The frequency covers 14.86 to 19.20 GHz at tt. The corners move it to 12.13 to 15.06 GHz at ss_hot and 18.40 to 24.83 GHz at ff_cold, so the follower-tuned core covers the band only at tt and the corner rows stay open (document *Sizing of the Hyatune core*).

## 3. Commands

The main job runs the whole circuit at the typical corner and prints its frequency at both ends of the control range, its supply power and its output power:

    make main

The tests run the measurement code's pytest cases, check that the generated probe sections of the benches are current, and then run `signoff run` whole on every configuration in `signoff/`:

    make test

`.ci/run` installs what the project uses (ngspice if it is missing, and numpy, scipy, matplotlib, pytest and gdstk from PyPI) and calls `make test`. Other targets: `make tables` (fT and core tables at all corners, about 10 minutes), `make oppoint` (VCE and VBC of every npn13G2 at every corner), `make dcsweep` (headroom of the converter, mirror and bias), `make constant-ibias` (coverage with IBIAS held at 100 uA) and `make no-imbalance` (start-up with the imbalance resistor open).

## 4. Sign-off

The project needs the `signoff` command, which judges what the project has built and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. The first cut ends with SIGNOFF OPEN, because every row that fails is on the pending list `signoff/pending`, which CI prints. A row that has been met fails CI when it is missed again.

## 5. Benches

Every bench feeds the circuit from `{vdd}`, drives VCTRL through 1 kOhm, sources IBIAS from a PTAT current and loads each output with 50 Ohm to VCC and 20 fF. Measuring benches start from the operating point with a 1 mV-equivalent imbalance current stepped on at the pair input. The CPU time of one run at tt was measured by rerunning the run's deck alone. The whole `signoff run` took 9 minutes 56 seconds on 8 cores (41.5 CPU-minutes), and `.ci/run` in a fresh clone with an empty HOME took 593 s, nearly all of it the sign-off run.

| Bench | Analysis | Figures | CPU per run (s) |
|-------|----------|---------|-----------------|
| osc | transient 4 ns, last 2 ns measured | freq_ghz, pout_dbm, phase_deg, power_mw, tail current | 12 |
| sweep | one transient, VCTRL in 11 steps of 0.15 V | rise_min_mhz and each step's frequency | 84 |
| loop | AC, loop opened at the pair inputs, replica load | gain_180, f180_ghz, a0 | 0.4 |
| startup | transient 10 ns from a 100 ps supply ramp | t90_ns, vce_max_v and its device, vcas settling | 30 |
| ctrlnoise | .noise at reference A's base, referred to VCTRL | vn_1m_nv | 0.4 |
| pnoise | command: trim to 17 GHz, injections, .noise | l1m_dbc and each contribution | 316 |

The planted latch fault (`tests/faults/latch.patch`) closes the loop in the non-inverting sense; the startup row catches it at every corner.

## 6. Open items

`signoff/pending` lists the open rows with their best figures and the parts not built yet: the Verilog-A model and its bench, the layout of the core and the mirror, and the two planted faults that need them. Coverage of 16 to 18 GHz at every corner needs about 1.8 to 1 of tuning at tt where the first cut has 1.29 to 1; the loop gain at the bottom of the range and the phase noise miss their limits for reasons given in the documents below.

## 7. Documents

| Document | File |
|----------|------|
| Sizing of the Hyatune core | doc/sizing.rst |
| Core tables (generated) | doc/core_tables.rst |
| Phase-noise budget | doc/phase_noise_budget.rst |
| Design review findings | doc/design_review.rst |
| Design failures | doc/design_failures.rst |
| Control path and bias notes | doc/notes_bias.md |
| Phase-noise bench notes | doc/notes_pnoise.md |
| Measurement notes | doc/notes_measure.md |

The curves `doc/frequency_vs_control.png` (sweep bench, five corners), `doc/loop_gain_tt.png` (loop bench at tt) and `doc/core_tables.png` (core tables) are drawn by `doc/plots.py` from the last sign-off and sizing runs.
