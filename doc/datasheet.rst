Hyatune datasheet
=================

1. Description
--------------

Hyatune is a differential voltage-controlled oscillator in IHP SG13G2 for the local
oscillator of a K-band transceiver. It covers 16.0 to 18.0 GHz at every process, supply
and temperature corner from one control input of 0 to 1.5 V, and drives two
complementary 50 Ohm outputs. The core is a single-stage regenerative loop of cascoded
npn13G2 pairs and emitter followers with no inductor or varactor; the control steers a
PTAT tail between two pairs whose return paths differ in delay, and raises the follower
currents with it. The core and its tail mirror are drawn; every figure below is from the
transistor circuit with both extracted, unless it says otherwise.

2. Pins
-------

The pins of ``hyatune`` are listed in the table below.

.. csv-table:: Pins
   :header: pin, direction, description

   VCC, supply, "2.5 V, 2.375 to 2.625 V"
   GND, supply, ground
   VCTRL, input, "control voltage, 0 to 1.5 V, driven through 1 kOhm; MOS gate input of 0.4 to 0.8 pF"
   IBIAS, input, "bias current into the pin, 100 uA at 27 C, proportional to absolute temperature; applied with or before VCC and kept on while VCC is on"
   OUTP, output, "open collector with 50 Ohm to VCC on chip, for a 50 Ohm load to VCC off chip"
   OUTN, output, "as OUTP, in antiphase"

3. Operating conditions
-----------------------

Every figure holds over the conditions in the table below, which are the corners of the
sign-off. The typical corner is tt, 2.5 V, 27 C.

.. csv-table:: Operating conditions and corners
   :header: corner, MOS, resistors and capacitors, HBT, VCC (V), temperature (C)

   tt, typical, typical, typical, 2.5, 27
   ss_hot, slow, worst case, worst case, 2.375, 85
   ss_cold, slow, worst case, worst case, 2.375, -20
   ff_cold, fast, best case, best case, 2.625, -20
   ff_hot, fast, best case, best case, 2.625, 85

Each output is loaded by 50 Ohm to VCC and 20 fF of pad. The 1 kOhm control source and
the PTAT bias current are part of every bench.
IBIAS must be present whenever VCC is on. With VCC on and IBIAS absent, transistors of
the bias cell, the follower sinks and the driver tail exceed the 1.5 V collector-emitter
limit.

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification with its limit and the worst figure
at each corner over both ends of the control range. It is generated from the sign-off
run named in section 8 (``signoff run signoff/hyatune.toml``). The source column names
what was simulated: the transistor circuit with the core and the mirror extracted from
their layouts and the converter, bias, driver and parent as schematics with estimated wire
loads, or the Verilog-A model against that circuit. phase_noise is an estimate, from an
impulse-sensitivity function measured by transient injection and device noise densities
from .noise, because ngspice has no periodic noise analysis. phase_mismatch is taken at
tt over 30 fixed mismatch seeds at VCTRL 0, and fmin_tt, fmax_tt, power and the stretch
row at tt alone, as the specification names them.

.. include:: datasheet_figures.rst

Three rows are missed and stay open in ``signoff/pending`` with their analysis:
phase_noise (document *Phase-noise budget*, five recorded attempts), ctrl_noise (document
*Control path of Hyatune*, section 6, three attempts) and vce_max, which with IBIAS
present is exceeded only during the supply ramp (document *Design failures*, section 16).
The stretch row phase_noise_stretch is printed and gates nothing.

5. Curves
---------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the sign-off run of
section 8.

.. figure:: frequency_vs_control.png

   Frequency against VCTRL at the five corners: the whole transistor circuit at eleven
   settled levels (markers) and the Verilog-A model in 10 mV steps (lines), both from the
   model bench; tuning gain of the model.

.. figure:: loop_gain.png

   Open-loop gain and phase of the core at tt, loop opened at the cascode collectors with
   an extracted replica as the load (loop bench).

.. figure:: startup.png

   Start-up from a 100 ps supply ramp at tt, VCTRL 0 and 1.5 V (startup bench).

.. figure:: outputs.png

   OUTP and OUTN into 50 Ohm at tt, VCTRL 0 and 1.5 V (osc bench).

.. figure:: phase_noise.png

   Contributions to the phase noise at 1 MHz with the oscillator trimmed to 17 GHz, at
   the five corners (pnoise bench).

.. figure:: layout_core.png

   Layout of the core, mirror-symmetric about its vertical axis.

.. figure:: layout_mirror.png

   Layout of the tail and follower-sink mirror, common-centroid.

6. Records outside the sign-off
-------------------------------

These records were made by make targets on the committed design and are kept in document
*Crossed corners and long records*, with the figures and the failures:

- Constant IBIAS (``make constant-ibias``): with 100 uA held instead of PTAT the band is
  still covered, 15.12 GHz at VCTRL 0 at ff_cold and 18.45 GHz at 1.5 V at ss_hot.
- Mismatch (``make mismatch``, 30 fixed seeds at tt): the frequency spread is 1.42% one
  sigma at VCTRL 0 and 1.06% at 1.5 V.
- Crossed corners (``make crossed``): the band is covered at all four crossings of the
  specification's ranges; the loop gain at the crossing falls to 1.987 at slow HBTs with
  low-value resistors, 85 C and 2.375 V, with VCTRL 0, below the 2.0 of the loop-gain row
  (listed as ``crossed_loop_gain``), and the control-path noise misses as at the locked
  corners.
- Fine sweep (``make finesweep``): no jump between 10 mV steps at any corner, the largest
  step 185 MHz at ff_cold; at ss_hot the frequency dips 2.24 MHz over the first 10 mV.
- Tail-ratio fault against the model (``make fault-model``): section 7.

7. Behavioural model
--------------------

``model/hyatune.va`` is a Verilog-A model with the ports of ``hyatune``, for PLL decks.
Its parameters are fitted at each corner by the ``model`` bench from block simulations
of the converter, bias, mirror, core and driver, and its frequency is compared with the
whole transistor circuit over the control range (row model_agreement). Document
*Behavioural model of Hyatune* gives its equations, the source of each parameter and the
fitted values; the README shows how to include it.

8. What was run
---------------

The figures of sections 4 and 5 come from one ``signoff run signoff/hyatune.toml`` on
the committed design, made on 2026-12-20 into ``build/signoff/hyatune`` (not committed;
CI repeats it on every landing). Its spec group ran the osc, sweep, loop, startup,
ctrlnoise, pnoise and model benches at the five corners, both control ends where the row
asks, and the 30 mismatch seeds at tt, in 1132 s on 8 cores; the CI run of commit
51132b3 printed the same figure for every row. The drawn core and mirror were signed off
alone in ``signoff/hyatune_core.toml`` and ``signoff/hyatune_mirror.toml``
(DRC, LVS, capacitance extraction and one row each).

What was not run, or only estimated:

- Phase noise is an estimate from an impulse-sensitivity function and .noise densities;
  no periodic steady-state noise analysis exists in ngspice. Noise is not run in any
  transient, including the model's.
- Only the core and the mirror are drawn. The converter, bias, driver and parent are
  schematics with estimated wire loads, and the extraction is capacitance only, with no
  wire resistance.
- Mismatch is run at tt only, for the phase row and the frequency spread.
- The crossed corners, the constant IBIAS, the 10 mV sweep and the tail-ratio fault
  against the model are make targets run once, outside the sign-off (section 6).
- Supply pushing, load pull, harmonics, spurs and the output return loss were not
  simulated; the specification has no row for them.
- The sweep bench reads each level before the control path has settled and runs up to
  2.2% low where the tuning is steepest; the frequency curve of section 5 is the model
  bench's settled transistor sweep.
