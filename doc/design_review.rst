Design review findings
======================

The plan of Hyatune was reviewed before the design started, and the second review of the
plan added one more case. Each finding is kept below with the case that showed it, its
severity, what was done and the run that covers it. Bench runs are named as
``signoff sim signoff/hyatune.toml BENCH --corner C``, shortened to ``BENCH at C``; the
make targets are those of the project's Makefile. Figures are from the schematic.

1. Serious findings
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run, and what it shows now
   * - R1
     - The plain cascode core did not oscillate at tt; its crossing sat near 100 GHz.
     - A 1.4 kOhm rppd R_B in each follower base, three Nx = 10 pair devices a side and
       the driver's input on the collectors bring the crossing into the band.
     - ``loop`` at tt and ss_hot, VCTRL 0 and 1.5; ``make tables``. Gain at the crossing
       is 1.63 and 2.61 at tt. It is below 2 at the bottom of the range at every corner,
       so the loop-gain row is open.
   * - R2
     - A converter linear from 0 V with a 1.23 V offset did not fit under VCC.
     - Span-only converter with a p-channel gate follower and an n-channel path for the
       top of the range; floors come from IBIAS.
     - ``make dcsweep`` prints every inner node's headroom and I_T at every corner;
       ``sweep`` prints the smallest rise between control points.
   * - R3
     - One VBE over a resistor is not PTAT.
     - IBIAS is PTAT at the interface. The span is set by rppd and is not PTAT (case S1).
     - ``osc`` at ss_hot and ff_cold; ``make constant-ibias`` records coverage with IBIAS
       held at 100 uA: 11.91 to 14.90 GHz at ss_hot, 13.13 to 16.97 at ss_cold, 18.83 to
       25.14 at ff_cold and 16.95 to 21.72 at ff_hot, so fmin and fmax miss at the same
       corners as with PTAT bias; output power stays at -8.06 dBm or more.
   * - R4
     - Control-path noise was 16 to 24 nV/rtHz from a lightly degenerated reference.
     - Reference A carries only the span with 0.36 V of degeneration at the top; the
       converter's feed is set by a resistor, not by a copy of IBIAS.
     - ``ctrlnoise`` at every corner, VCTRL 0, 0.75 and 1.5, with ngspice's per-device
       listing; 5.0 to 8.9 nV/rtHz.
   * - R5
     - Headroom and loop gain did not close together at ss_hot and ss_cold.
     - Tail spans 1.08 to 1.15 to 1; the followers carry the tuning; four Nx = 10 tail
       devices with 50 mV of degeneration.
     - ``loop`` at ss_hot, VCTRL 0; ``make oppoint`` prints the tail's VCE (0.31 V at
       ss_cold, VCTRL 1.5, below the model's stated 0.4 V).
   * - R6
     - A DC current into a pair input with VCC at 0 drove the input to 388 V.
     - The imbalance is a resistor from VCC, set at the operating point to 1 mV through
       the follower's 1/gm, so it scales with the supply.
     - ``startup`` prints imbalance_mv, imbalance_ua and rimb_kohm (60.1 and 14.8 kOhm at
       tt). ``make no-imbalance`` records a start with the resistor open: 1.56 and 1.32 ns
       at tt, grown from the simulator's own round-off, which is why the benches keep a
       defined imbalance.
   * - R7
     - Follower sinks reached VCE of 1.64 to 1.67 V at ff_hot.
     - Sinks cascoded under vcasf, which sits 0.75 V below VCC.
     - ``startup`` at ff_hot, VCTRL 0, prints vce_max_v and the device that sets it.
   * - R8
     - vcas at 0.78 VCC saturated the pair.
     - vcas sits 0.23 V below VCC and is bypassed to VCC.
     - ``make oppoint`` prints VCE and VBC of every npn13G2 at every corner, VCTRL 0 and
       1.5.
   * - R9
     - The frequency spread exceeded the budget.
     - None that works yet. The measured spread is -21% and +30% with constant bench
       currents, against the budget's -20% and +21%.
     - ``make tables`` at all five corners; the fmin and fmax rows, open at the fast and
       slow corners.
   * - R10
     - The driver assumed full switching; 20 Ohm of degeneration gave -10.6 dBm.
     - 5 Ohm of degeneration, driver fed from the collectors, tail raised to 10 mA.
     - ``osc`` at ss_hot, VCTRL 0.
   * - R11
     - The loop could not be opened on an extracted core.
     - The loop is closed in ``hyatune``; the core has ports fop, fon, inp and inn.
     - ``loop`` on the extracted core, not built yet (the core is not drawn).
   * - R12
     - A measure on a wrapped phase found a false crossing at 0.139 GHz.
     - The crossing finder refuses a wrapped phase and measures the turn from the first
       point of a sweep that starts at 1 MHz.
     - pytest cases of the crossing finder with a wrapped and an unwrapped phase.
   * - R13
     - A dead oscillator could pass fmin and pout.
     - Frequency benches stop with an error when nothing oscillates; the startup bench
       prints a time past the end of its run.
     - The planted latch fault, which must fail the startup row.

2. Minor findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - M1
     - The driver's tail had 0.27 V at ss_cold.
     - Driver fed from the collectors, 0.4 V series drop in its tail.
     - ``make oppoint``.
   * - M2
     - vcas had two values on one net.
     - One vcas for the core, vcasf for the follower-sink cascodes.
     - ``make oppoint``.
   * - M3
     - The vcas bypass to ground settled in 0.7 ns or more.
     - vcas bypassed to VCC; a small capacitor from VCC lifts the IBIAS line with the ramp.
     - ``startup`` prints vcas_settle_ns (0.75 to 0.77 ns at tt, above the 0.3 ns that
       the plan aims at; the start-up row itself is met).
   * - M4
     - Runs from a cold start were 70% thermally settled.
     - Measuring benches start from the operating point.
     - ``osc`` prints tail_start_ma and tail_end_ma (4.003 and 4.003 mA at tt, VCTRL 0).
   * - M5
     - The final amplitude came from a run too short.
     - ``startup`` runs 10 ns and takes the final amplitude from its last 2 ns.
     - ``startup``.
   * - M6
     - CPU time was under-counted.
     - Sweep is one stepped transient; each bench's CPU time is recorded.
     - The README's table of CPU times.
   * - M7
     - The tail-noise line was over budget.
     - Narrow tail span; follower sinks degenerated 0.29 V or more.
     - ``pnoise`` lists each contribution.
   * - M8
     - The current table implied a negative current.
     - Rebuilt for the span-only converter.
     - The power row at tt.

3. Second review
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - S1
     - The budget assumed PTAT currents, but the converter's span is set by rppd. At
       ss_hot the followers get 2.49 mA at VCTRL 1.5 against the 3.28 mA that PTAT
       scaling of the tt value would give.
     - None in this cut. The core tables show that the frequency hardly depends on the
       follower current at the top (14.12 to 15.15 GHz for 1.5 to 2.5 mA at ss_hot), so
       the missing 0.5 mA costs about 0.3 GHz, while fmax at ss_hot misses by 3 GHz
       because the devices are slower.
     - ``make dcsweep`` (currents) and ``osc`` at ss_hot (fmax, open).
