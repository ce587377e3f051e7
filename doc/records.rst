Crossed corners and long records
================================

1. Design
---------

The records below are too long for CI and are kept by make targets, each run once on the
committed design with the core and the mirror extracted. Every figure names its target;
the targets leave their runs under ``build/``, which is not committed.

2. Crossed corners
------------------

``make crossed`` runs each block's shortest bench once at the crossings that the
specification's ranges allow, defined in ``benches/crossed.toml``: the osc bench of the
whole circuit at VCTRL 0 and 1.5 V, the loop bench for the core and its driver load, and
the ctrlnoise bench for the converter and its references. The mirror and the bias run
inside each of these. The crossings are listed below.

.. csv-table:: Crossed corners
   :header: corner, MOS, res and cap, hbt, VCC (V), temperature (C)

   xc_slow_cold_high, ss, wcs, wcs, 2.625, -20
   xc_fast_hot_low, ff, bcs, bcs, 2.375, 85
   xc_fast_passives, ss, bcs, wcs, 2.375, 85
   xc_slow_passives, ff, wcs, bcs, 2.625, -20

The results are below. Frequency, output power and power are from the osc bench, loop
gain from the loop bench, and control noise from the ctrlnoise bench at VCTRL 0 / 0.75 /
1.5 V.

.. csv-table:: Results at the crossed corners (make crossed)
   :header: corner, f at 0 V (GHz), f at 1.5 V (GHz), smallest pout (dBm), power at 1.5 V (mW), gain_180 at 0 / 1.5 V, control noise (nV/rtHz)

   xc_slow_cold_high, 10.51, 20.83, -6.55, 76.8, 2.67 / 2.68, 58.6 / 11.8 / 49.8
   xc_fast_hot_low, 14.19, 27.45, -5.62, 89.2, 2.34 / 2.55, 52.6 / 13.6 / 75.5
   xc_fast_passives, 11.35, 20.47, -6.68, 79.0, 1.99 / 2.21, 59.2 / 14.6 / 85.3
   xc_slow_passives, 13.18, 27.96, -5.75, 85.3, 3.03 / 2.91, 52.0 / 11.2 / 49.7

The whole circuit covers 16 to 18 GHz at every crossing, and the phase difference of the
outputs stays within 180.1 to 180.3 degrees. Two things fail there:

- The loop gain at the crossing is 1.987 at xc_fast_passives with VCTRL 0 (slow HBTs with
  low-value resistors at 85 C and 2.375 V), below the 2.0 of the loop-gain row. The loop
  still starts at that corner in the osc bench. It is listed in ``signoff/pending`` as
  ``crossed_loop_gain`` and is not mended yet: a higher follower floor would mend it at the
  cost of fmin at ff_cold.
- The control-path noise misses its row at every crossing, as it does at the five
  locked corners (document *Control path of Hyatune*, section 6).

3. Mismatch spread
------------------

``make mismatch`` runs the osc bench at tt with the 30 fixed mismatch samples at both ends
of the control range, and ``benches/mismatch.py`` reads the spread. Every sample
oscillated and printed its frequency.

.. csv-table:: Frequency under mismatch at tt, 30 samples (make mismatch)
   :header: VCTRL (V), mean (GHz), sigma (GHz), sigma (%), min (GHz), max (GHz)

   0, 12.12, 0.172, 1.42, 11.79, 12.49
   1.5, 23.80, 0.252, 1.06, 23.19, 24.38

At the top of the range the spread of 1.06% is about a quarter of the margin that fmax
keeps at ss_hot (section 2 of the README).

4. Fine sweep
-------------

``make finesweep`` runs the finesweep bench of ``benches/long.toml`` at every corner: one
slow ramp of VCTRL from 0 to 1.5 V, whose frequency is read in 10 mV bins, so that a jump
between two points of the 0.15 V sweep would show as one large step between neighbours.

.. csv-table:: Frequency in 10 mV steps of VCTRL (make finesweep)
   :header: corner, f at 0 V (GHz), f at 1.5 V (GHz), largest step (MHz), at (V), smallest step (MHz), at (V)

   tt, 12.12, 23.82, 120.6, 0.98, 1.52, 0.01
   ss_hot, 10.24, 18.77, 77.0, 0.56, -2.24, 0.01
   ss_cold, 10.48, 20.63, 109.9, 0.76, 1.07, 0.01
   ff_cold, 14.55, 30.18, 184.7, 0.93, 8.72, 0.01
   ff_hot, 14.24, 27.57, 127.7, 0.97, 3.86, 0.01

The largest step between neighbours is 185 MHz, at ff_cold, so the curve has no jump and
leaves no band uncovered. At ss_hot the frequency falls by 2.24 MHz over the first 10 mV,
where neither the split nor the span has started (the converter's span rises from 0 V at
about 0.6 mA/V at tt); the sweep bench's 0.15 V steps still rise by 10 MHz or more there,
and the step is recorded as a miss of the finer test.

5. Constant bias and no imbalance
---------------------------------

``make constant-ibias`` runs the osc bench at every corner with IBIAS held at 100 uA
instead of PTAT. The whole circuit still covers the band: the highest frequency at
VCTRL 0 is 15.12 GHz (ff_cold) and the lowest at 1.5 V is 18.45 GHz (ss_hot), with 9.71 mA
in the driver tail and -7.04 dBm at ss_hot.

``make no-imbalance`` runs the startup bench at tt with the imbalance resistor open. The
circuit starts from the simulator's own round-off in 0.92 ns at VCTRL 0 and 1.23 ns at
1.5 V, against 0.88 and 1.22 ns with the 1 mV imbalance, which is why the benches keep a
defined imbalance rather than rely on round-off.

6. Tail-ratio fault against the model
-------------------------------------

``make fault-model`` copies the project into ``build/fault_model``, applies the planted
fault ``tests/faults/tail_ratio.patch`` (two of the four tail-A outputs moved onto tail
B, so tail A copies its reference at 2:1), redraws the mirror and runs the model bench
at tt on the copy and on the project itself, each with its core and mirror extracted. The model is refitted from the faulty
blocks, so it still follows the faulty transistors, and its own figures move with the
fault.

.. csv-table:: Model bench at tt with and without the tail-ratio fault (make fault-model)
   :header: figure, project, with the fault

   model_fmin_ghz, 12.03, 12.08
   model_fmax_ghz, 23.87, 17.67
   model_kvco_ghz_per_v (at 17 GHz), 11.69, 3.89
   model_v17_v, 0.792, 1.212
   model_vn_ctrl_nv, 9.4, 33.7
   transistor circuit at 1.5 V (GHz), 23.88, 17.66
   error_pct, 0.709, 0.652

With the fault the top of the range falls from 23.9 to 17.7 GHz, below the 18.0 GHz of
the fmax row, and the model's tuning gain at 17 GHz falls to a third. In the sign-off the
same fault fails mirror_tail_ratio at every corner (``signoff/hyatune_mirror.toml``).
