# Hyatune

Hyatune is a wide-tuning differential voltage-controlled oscillator for the local-oscillator path of a K-band transceiver, in IHP SG13G2 on a 2.5 V supply. Its core is a single-stage regenerative loop: cascoded npn13G2 input pairs whose emitter followers return each collector to its own side of a pair, with no intentional inductor or capacitor. A series rppd resistor in each follower base makes the follower's output inductive, and the cell's poles and the cascode's right-half-plane zero supply the remaining 180 degrees.

Two return paths hang on the same collectors: a fast one (R_BF 0.41 kOhm into pair A, 2 x Nx = 10 a side) and a slow one (R_BS 0.72 kOhm into pair B, 4 x Nx = 10 a side). The control steers a constant PTAT tail from pair B to pair A and raises all four follower currents from a PTAT floor, which together tune the core by about 2 to 1. Around the core sit a voltage-to-current converter, npn13G2 mirrors, a bias cell and a degenerated differential driver into two 50 Ohm outputs. The core and the mirror are drawn, and every row is simulated with both extracted.

## 1. Block diagram

```
                 VCC 2.5 V
                    |
 VCTRL --1k--> [ vi ] --itra, itrb, ispan--> [ mirror ] --itaila, itailb, follower sinks--> [ core ] --colp, coln--> [ driver ] --> OUTP, OUTN
                                                 ^                                             ^  |fap,fan,fbp,fbn
 IBIAS (PTAT) --> [ bias ] --ifloor, vcasf ------+---------- vcas ------------------------------+  +--> inpa,inna,inpb,innb (closed in hyatune)
```

The cells are listed in the table below.

| Cell | File | Contents | View in the sign-off |
|------|------|----------|----------------------|
| hyatune_vi | cells/hyatune_vi.sp | two degenerated p-channel pairs splitting the PTAT total, span followers on VCTRL | schematic |
| hyatune_mirror | cells/hyatune_mirror.sp | references A and B, tail devices 4 x Nx = 10 each, follower-sink reference, four cascoded sinks | extracted |
| hyatune_core | cells/hyatune_core.sp | pairs A and B, cascodes, 150 Ohm loads, R_BF and R_BS, four Nx = 3 followers | extracted |
| hyatune_driver | cells/hyatune_driver.sp | degenerated pair (4.7 Ohm), 50 Ohm loads, tail of 10 mA or more | schematic |
| hyatune_bias | cells/hyatune_bias.sp | IBIAS reference, PTAT and flat lines, floor, driver bias, vcas and vcasf | schematic |
| hyatune | cells/hyatune.sp | top level, both loops closed, cascode collectors joined to the loads, supply bypass | schematic |

The ports of `hyatune` are VCC, GND, VCTRL (0 to 1.5 V through 1 kOhm), IBIAS (100 uA at 27 C, PTAT, into the pin, present whenever VCC is on), OUTP and OUTN (collectors with 50 Ohm on chip, seeing 50 Ohm off chip and 20 fF of pad).

## 2. Results

The table gives every row of the specification. Figures come from `signoff run signoff/hyatune.toml` of the committed design (the spec group took 1132 s on 8 cores; the CI run of commit 51132b3 printed the same figure for every row); the datasheet gives each row at every corner. Every bench simulates the whole circuit with the core and the mirror extracted from their layouts, and the converter, bias, driver and parent from their schematics with estimated wire loads; the source column says so as "extracted". The worst value is over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and both ends of the control range unless the row names fewer.

| Row | Limit | tt | Worst, where | Source | Status |
|-----|-------|----|--------------|--------|--------|
| fmin_tt | at most 16.0 GHz | 12.12 | tt only | extracted | met |
| fmax_tt | at least 18.0 GHz | 23.87 | tt only | extracted | met |
| fmin | at most 16.0 GHz | 12.12 | 14.55, ff_cold | extracted | met |
| fmax | at least 18.0 GHz | 23.87 | 18.81, ss_hot | extracted | met |
| monotonic | at least 10 MHz | 38.9 | 29.9, ss_cold | extracted | met |
| loop_gain | at least 2.0 | 2.54, 2.63 | 2.35, ff_hot VCTRL 0 | extracted | met |
| startup | at most 3 ns | 0.88, 1.22 | 2.92, ss_cold VCTRL 1.5 | extracted | met |
| vce_max | at most 1.5 V | 1.51, 1.46 | 1.67, ff_hot VCTRL 0, start-up only | extracted | open |
| pout | at least -10 dBm | -5.05, -5.99 | -6.83, ss_cold VCTRL 1.5 | extracted | met |
| phase | 175 to 185 deg | 180.11, 180.29 | 180.31, ss_hot | extracted | met |
| phase_mismatch | 175 to 185 deg | 179.62 to 180.62 | 30 seeds at tt, VCTRL 0 | extracted | met |
| phase_noise | at most -78 dBc/Hz | -73.04 | -72.07, ss_cold | extracted, estimate | open |
| phase_noise_stretch | at most -84 dBc/Hz | -73.04 | tt only | extracted, estimate | stretch, missed |
| ctrl_noise | at most 10 nV/rtHz | 57.7, 12.7, 63.6 | 78.9, ss_hot VCTRL 1.5 | extracted | open |
| power | at most 90 mW | 58.1, 82.9 | tt only | extracted | met |
| model_agreement | at most 3% | 0.71 | 0.98, ff_cold VCTRL 0.45 | model against extracted | met |

Where the tt column has two values they are at VCTRL 0 and 1.5 V (three for ctrl_noise: 0, 0.75 and 1.5 V). The whole circuit covers 12.12 to 23.87 GHz at tt, and 10.24 to 18.81 GHz at ss_hot and 14.55 to 30.25 GHz at ff_cold, so 16 to 18 GHz lies inside the range at every corner. The sweep bench's largest step per 0.15 V is 2.78 GHz (ff_cold), its smallest output power over the range -6.75 dBm (ss_cold) and its smallest half swing 0.197 V (ff_cold); the driver tail carries 10.46 mA or more. The sweep bench reads each level 1.5 to 2.5 ns after its step, before the control path has settled, so its frequencies run up to 2.2% low where the tuning is steepest (document *Design failures*, section 21); the model bench's transistor sweep waits 4 ns and gives the settled curve of the datasheet. The Verilog-A model agrees with the transistors, core and mirror extracted, within 0.66 to 0.98% at every corner (model bench of the same sign-off run, document *Behavioural model of Hyatune*). The drawn cells' own configurations give core_fmin 15.47 GHz at ff_cold and core_fmax 21.20 GHz at ss_hot on the extracted core with bench currents, and a tail-mirror ratio of 3.92 to 4.15 on the extracted mirror, with zero DRC errors and an LVS match for both (document *Layout of the Hyatune core and mirror*).

The open rows are explained in `signoff/pending` and in the documents: the phase noise in *Phase-noise budget*, the control-path noise in *Control path of Hyatune*, section 6, and the start-up overshoot in *Design failures*, section 16. The records outside CI (crossed corners, mismatch spread, 10 mV sweep, constant IBIAS) are in *Crossed corners and long records*.

## 3. Commands

The main job runs the whole circuit at the typical corner and prints its frequency at both ends of the control range, its supply power and its output power:

    make main

The tests run the measurement code's pytest cases, check that the generated probe sections of the benches are current, draw the core and the mirror, and then run `signoff run` whole on every configuration in `signoff/`:

    make test

`.ci/run` installs what the project uses (ngspice and make if they are missing, and numpy, scipy, matplotlib, pytest and gdstk from PyPI), stops if `signoff` or `openvaf` is missing, and calls `make test`. In a fresh clone of commit 51132b3 with an empty HOME and nothing else running it took 1238 s on 8 cores: pytest 182 passed, the whole circuit's spec group 1090 s and its latch fault 104 s (SIGNOFF OPEN, every failure on the pending list), and both drawn cells SIGNOFF PASS. Longer records are make targets outside CI, listed in the table below.

| Target | What it records |
|--------|-----------------|
| `make tables` | fT tables and the core tables at all five corners |
| `make oppoint` | VCE and VBC of every npn13G2, and each tail's current against its value at VCE 0.8 V |
| `make dcsweep` | converter, mirror and bias headroom, tail split and follower current against VCTRL, block currents, VCTRL input capacitance |
| `make finesweep` | frequency with VCTRL in 10 mV steps at every corner, largest step between neighbours |
| `make mismatch` | frequency spread under the 30 mismatch seeds at both control ends |
| `make crossed` | each block's shortest bench at the crossed corners |
| `make constant-ibias` | coverage with IBIAS held at 100 uA |
| `make no-imbalance` | start-up with the imbalance resistor open |
| `make fault-model` | the model bench at tt on a copy with the tail-ratio fault and on the project |
| `make plots` | the datasheet's curves from the last sign-off run |
| `make layout-png` | the pictures of both drawn cells |

## 4. Sign-off

The project needs the `signoff` command, which judges what the project has built and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. Three configurations are run: `signoff/hyatune.toml` (kind models, every row of the specification on the whole circuit, with the core and mirror extracted), `signoff/hyatune_core.toml` and `signoff/hyatune_mirror.toml` (kind analog, DRC, LVS, extraction and one row each on the drawn cell alone). Rows that are not met stand in `signoff/pending`, which CI prints; a row once met fails CI when it is missed again.

## 5. Benches

Every bench feeds the circuit from `{vdd}`, drives VCTRL through 1 kOhm, sources IBIAS from a PTAT current and loads each output with 50 Ohm to VCC and 20 fF. Measuring benches start from the operating point with a 1 mV-equivalent imbalance current stepped into the collectors.

The CPU time of one run at one corner is given in the table below, measured on the benches' own logs while the design was finished; no single run reaches 10 minutes.

| Bench | Analysis | Figures | CPU per run (s) |
|-------|----------|---------|-----------------|
| osc | transient from the operating point, last 2 ns measured | freq_ghz, pout_dbm, phase_deg, power_mw, tail and driver currents | 25 |
| sweep | one transient, VCTRL in 11 steps of 0.15 V | rise_min_mhz, largest step, smallest pout and swing | 163 to 190 |
| loop | AC, loop opened at the cascode collectors, extracted replica load | gain_180, f180_ghz, a0 | 3 |
| startup | transient 10 ns from a 100 ps supply ramp | t90_ns, vce_max_v and its nets, VCTRL excursion and settling, vcas settling | 65 |
| ctrlnoise | .noise of a copy of the control path held at the whole circuit's operating point | vn_1m_nv, kvco_ghz_per_v | 2 |
| pnoise | command: trim to 17 GHz, shared injection transients, .noise | l1m_dbc and each contribution | 335 to 498 |
| model | command: control DC sweep, core transient fed by the converter's currents, fits, the compiled model in 10 mV steps, the whole circuit in 11 settled steps | error_pct, model_fmin_ghz, model_fmax_ghz, model_kvco_ghz_per_v | 293 to 446 in three sign-off and CI runs, up to 522 in scratch runs |
| core_freq | transient of the drawn core alone with bench currents (hyatune_core) | freq_ghz | 10 |
| mirror_dc | DC of the drawn mirror (hyatune_mirror) | tail_ratio | 1 |

The planted faults are listed in the table below.

| Fault | Part | Configuration | Caught by |
|-------|------|---------------|-----------|
| tests/faults/latch.patch | loop closed non-inverting in `hyatune` | hyatune | startup row |
| tests/faults/tail_ratio.patch | tail-A mirror ratio halved | hyatune_mirror | mirror_tail_ratio row at every corner; `make fault-model` records the model's figures moving (fmax 23.87 to 17.67 GHz at tt) |
| tests/faults/rb_short.patch | one R_BS strapped with Metal1 in the layout script | hyatune_core | LVS |

## 6. Behavioural model

`model/hyatune.va` is a Verilog-A model of the whole oscillator with the ports of `hyatune`, for PLL decks: the converter's steering and follower current against VCTRL, the core's frequency along that path, phase integrated with ddt on an internal node, and the driver's outputs as Norton stages. Its equations and the source of each parameter are in document *Behavioural model of Hyatune*. The `model` bench fits its parameters at each corner from block simulations and compares it with the whole transistor circuit over the control range (row model_agreement); each run leaves the fitted instance line in `parameters.txt` of its folder under `build/signoff/hyatune/spec/model/`.

To use it in an ngspice deck, compile it once with OpenVAF, load the library in the deck's control section before the circuit is parsed, and instance it with an `N` prefix and the corner's parameters:

    openvaf model/hyatune.va -o hyatune.osdi

    * PLL deck
    .model hyatune hyatune
    nvco  vcc 0 vctrl ibias outp outn hyatune s_v=0.748 s_w=0.22 ...
    .control
    pre_osdi hyatune.osdi
    tran 1p 200n
    .endc

The defaults in the file are near the tt fit. The model starts oscillating at t = 0 with its full amplitude, follows VCTRL without the transistor control path's settling (about 4 ns to 0.1% after a 0.15 V step), and is noiseless in a transient; in .noise, vn_ctrl adds the control path's noise at VCTRL and sf_core the core's white frequency noise, which the pnoise bench prints at each corner as model_sf_core_hz2.

## 7. Datasheet

`doc/datasheet.rst` is the datasheet for a designer who drops Hyatune into a PLL: pins, operating conditions, every row of the specification at each corner with its source and its run, the curves, the records outside CI and the model.

## 8. Open items

`signoff/pending` lists the open rows with their best figures: phase_noise, ctrl_noise and vce_max, each missed after three or more recorded attempts, and the project's own crossed-corner case crossed_loop_gain. Every part of the specification is built.

## 9. Documents

| Document | File |
|----------|------|
| Sizing of the Hyatune core | doc/sizing.rst |
| Core tables (generated) | doc/core_tables.rst |
| Control path of Hyatune | doc/control_path.rst |
| Layout of the Hyatune core and mirror | doc/layout.rst |
| Phase-noise budget | doc/phase_noise_budget.rst |
| Crossed corners and long records | doc/records.rst |
| Design review findings | doc/design_review.rst |
| Design failures | doc/design_failures.rst |
| Phase-noise bench notes | doc/notes_pnoise.md |
| Measurement notes | doc/notes_measure.md |
| Behavioural model of Hyatune | doc/model.rst |
| Hyatune datasheet | doc/datasheet.rst |

The pictures `doc/layout_core.png` and `doc/layout_mirror.png` are drawn by `make layout-png`; `doc/frequency_vs_control.png`, `doc/loop_gain.png`, `doc/startup.png`, `doc/outputs.png`, `doc/phase_noise.png` and `doc/core_tables.png` by `doc/plots.py` (`make plots`) from the last sign-off and sizing runs, and the datasheet's corner table `doc/datasheet_figures.rst` by `doc/datasheet_table.py` from the same sign-off run.
