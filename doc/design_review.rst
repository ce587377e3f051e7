Design review findings
======================

The plan of Hyatune was reviewed twice before design work, once for the first plan and
once for the second, which added the second return path. Each serious finding is kept
below with its failing case, what was done and the run that covers it in the project.
Bench runs are named as ``BENCH at CORNER``, short for
``signoff sim signoff/hyatune.toml BENCH --corner CORNER``; every bench of that
configuration runs on the extracted core and mirror. Make targets are those of the
project's Makefile. Figures without another source are from the sign-off run named in
the README's results table.

1. First plan, serious findings
-------------------------------

The first plan's findings still apply to the two-path core, and the table gives their
state on the present design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run, and what it shows now
   * - R1
     - The plain cascode core did not oscillate at tt; its crossing sat near 100 GHz.
     - An rppd R_B in each follower base (R_BF 0.41 kOhm, R_BS 0.72 kOhm), pairs of
       2 and 4 x Nx = 10 a side and the driver's input on the collectors.
     - ``loop`` at every corner, VCTRL 0 and 1.5, and the core tables at all five
       corners (document *Sizing of the Hyatune core*).
   * - R2
     - A converter linear from 0 V with a 1.23 V offset did not fit under VCC.
     - The converter steers a tail; no offset is needed. Two degenerated p-channel
       pairs split the PTAT total, and followers on VCTRL make the span.
     - ``make dcsweep`` prints every inner node's headroom at every corner (document
       *Control path of Hyatune*, section 4).
   * - R3
     - One VBE over a resistor is not PTAT.
     - IBIAS is PTAT at the interface; the tail total is the PTAT line, and the split's
       full scale is a ratio of rppd.
     - ``osc`` at ss_hot and ff_cold; ``make constant-ibias`` (not rerun on the second
       plan, listed in section 4).
   * - R4
     - Control-path noise was 16 to 24 nV/rtHz.
     - Not met on the second plan either (T3).
     - ``ctrlnoise`` at every corner, VCTRL 0, 0.75 and 1.5, with the per-device listing.
   * - R5
     - Headroom and loop gain did not close together.
     - Tails degenerated 0.1 V, soft saturation accepted within 5% (T2).
     - ``make oppoint`` at ss_cold (T2); ``loop`` at ss_hot.
   * - R6
     - A DC current into a pair input with VCC at 0 drove the input to 388 V.
     - The imbalance is a resistor from VCC into colp, sized at the operating point to
       1 mV at the input of the pair through the pair's gm.
     - ``startup`` prints imbalance_mv, imbalance_ua and rimb_kohm.
   * - R7
     - Follower sinks reached VCE of 1.64 to 1.67 V at ff_hot.
     - Sinks cascoded under vcasf (Nx = 2 cascodes).
     - ``startup`` prints vce_max_v and the nets that set it; in steady oscillation no
       sink passes 1.31 V, but the row is open for the start-up overshoot of the
       followers and the driver (document *Design failures*).
   * - R8
     - vcas at 0.78 VCC saturated the pair.
     - vcas 0.23 V below VCC, bypassed to VCC.
     - ``make oppoint`` prints VCE and VBC of every npn13G2 at every corner.
   * - R9
     - The frequency spread exceeded the budget.
     - The two-path core spans about 2 to 1 with bench currents; the drawn core is
       retuned for its extracted capacitance (document *Layout of the Hyatune core and
       mirror*, section 4).
     - fmin and fmax at every corner on the extracted core.
   * - R10
     - Full switching was assumed for the driver; 20 Ohm of degeneration gave -10.6 dBm.
     - 4.7 Ohm rsil degeneration, fed from the collectors, tail 10 mA or more.
     - ``osc`` and ``sweep`` at every corner (smallest pout over the range).
   * - R11
     - The loop could not be opened on an extracted core.
     - The loop is closed in ``hyatune``; the core brings out its cascode collectors
       (T5).
     - ``loop`` on the extracted core.
   * - R12
     - A wrapped phase gave a false crossing.
     - The crossing finder refuses a wrapped phase and turns from the first point.
     - pytest cases of the crossing finder (tests/test_loop.py).
   * - R13
     - A dead oscillator could pass fmin and pout.
     - Frequency benches stop with an error when nothing oscillates.
     - The planted latch fault fails the startup row (tests/faults/latch.patch).

2. Second plan, serious findings
--------------------------------

The second plan's findings are below, with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run, and what it shows now
   * - T1
     - Two paths 2 to 1 apart jumped from 16.58 to 19.37 GHz at tt with no steady state
       between.
     - R_BS stays 1.75 times R_BF and all four follower currents rise together.
     - ``make finesweep`` (VCTRL in 10 mV steps at every corner, largest step between
       neighbours) and ``sweep`` (largest step per 0.15 V); the core tables step the
       share by 0.05 on the extracted core; the ``model`` bench's stepped transient of the
       whole circuit (eleven settled levels at every corner, within 0.98% of the model).
   * - T2
     - The tail stack left 0.335 V at ss_cold for a tail that needed more.
     - Tails degenerated by 0.1 V, each tail's current held within 5% of its value at
       VCE 0.8 V.
     - ``make oppoint`` (schematic cells, scratch run ``build/hb/oppoint_final.txt``):
       every tail keeps 97.5% or more of its current at VCE 0.8 V, the least at ss_cold,
       VCTRL 1.5 (VCE 0.28 V, VBC 0.56 V).
   * - T3
     - A 1 mA converter span failed the 10 nV/rtHz row.
     - Span of about 2.2 mA. The row is still missed, above all at the ends of the range
       where the split is complete and the tuning gain falls to 1 to 3 GHz/V (document
       *Control path of Hyatune*, section 6).
     - ``ctrlnoise`` at every corner, VCTRL 0, 0.75 and 1.5, with the per-device
       listing; the row is in the pending list with its best figures.
   * - T4
     - An 8.5 mA driver fell below -10 dBm inside the band.
     - Driver tail 10 mA or more at every corner, -20 C included.
     - ``sweep`` prints the smallest pout over the range at every corner; ``osc`` prints
       the driver tail current.
   * - T5
     - The loop break at the cascode collectors could not be made on an extracted core.
     - The core's ports ccp and ccn are joined to colp and coln in ``hyatune`` only.
     - ``loop`` on the extracted core, opened at ccp and ccn with an extracted replica
       core and the driver as the load.
   * - U1
     - The loop gain at VCTRL 0 was below 2 at every corner with a 0.4 mA follower floor.
     - Steering 98% complete at both ends; follower floor 0.63 mA PTAT at 27 C.
     - ``loop`` at both control ends of every corner.
   * - U2
     - The phase-noise budget did not close on paper (-75.0 dBc/Hz at tt).
     - No fix closes it. Each lever tried is recorded with its figure (document
       *Phase-noise budget*), and the row stays in the pending list with its best figure.
     - ``pnoise`` at every corner with each contribution listed.

3. Minor findings
-----------------

The minor findings of both plans are kept below with the present state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - M1
     - The driver's tail had 0.27 V at ss_cold.
     - Driver fed from the collectors, series drop in its tail.
     - ``make oppoint``.
   * - M2
     - vcas had two values on one net.
     - One vcas for the core, vcasf for the sink cascodes.
     - ``make oppoint``.
   * - M3
     - The vcas bypass to ground settled in 0.7 ns or more.
     - vcas bypassed to VCC. It still settles in 1.4 to 6 ns, above the plan's 0.3 ns;
       the start-up row is met.
     - ``startup`` prints vcas_settle_ns.
   * - M4
     - Cold-start runs were not thermally settled.
     - Measuring benches start from the operating point.
     - ``osc`` prints the tail currents at the start and end of its window.
   * - M5
     - The final amplitude came from a run too short.
     - ``startup`` runs 10 ns and takes the final amplitude from its last 2 ns.
     - ``startup``.
   * - M6
     - CPU time was under-counted.
     - One stepped transient for the sweep; shared transients in pnoise.
     - The README's table of CPU times; the model bench takes 293 to 446 s a corner in
       the sign-off and CI runs.
   * - M7
     - The tail-noise line was over budget.
     - Tails and sinks degenerated; the tail line is measured.
     - ``pnoise`` lists each contribution.
   * - M8
     - The current table implied a negative current.
     - Rebuilt from measured block currents.
     - ``make dcsweep`` prints each block's supply current.
   * - u1
     - A small input device could not keep VCTRL within 50 mV in the ramp.
     - Input 1 pF or less (0.39 to 0.80 pF measured); the excursion is printed.
     - ``startup`` prints vctrl_excursion_v and vctrl_settle_ns; ``make dcsweep``
       prints the input capacitance.
   * - u2
     - A PTAT driver tail fell to 8.43 mA at -20 C.
     - The driver reference is a flat current plus a PTAT share.
     - ``osc`` at ss_cold and ff_cold prints driver_tail_ma.
   * - u3
     - A PTAT full scale moved 1.9 to 1 over the corners.
     - Pair 1 of the split runs from the flat line, so its full scale is a ratio of rppd.
     - ``make dcsweep`` (schematic cells): full scale 1.23 to 1.34 V, 9.4% over the
       corners.
   * - u4
     - An imbalance into one pair input lands on the idle pair at one end.
     - The imbalance goes into the collectors.
     - ``startup`` and ``osc``.
   * - u5
     - Seven injection nodes would take pnoise past 10 minutes.
     - Nodes share transients, one check run interleaves every node.
     - ``pnoise`` CPU time in the README.
   * - u6
     - Holding the idle pair's followers at the floor steepened the curve.
     - Not adopted; all four followers rise together.
     - ``sweep``.
   * - u7
     - DC operating point, VCC on, IBIAS 0: bias-cell, follower-sink and driver-tail
       npn13G2 exceed 1.5 V collector-emitter.
     - IBIAS required whenever VCC is on (*Hyatune datasheet*, sections 2 and 3); no
       circuit change.
     - None; every bench applies IBIAS with VCC.

The project's own review of the first cut (S1, the span set by rppd rather than PTAT)
no longer applies: the tail total is PTAT, and the span's own spread is measured by
``make dcsweep``.

4. Runs not made
----------------

``make constant-ibias`` and ``make no-imbalance`` were not rerun on the second plan; their
records in earlier runs were made on the first cut and are not quoted here.
