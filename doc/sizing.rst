Sizing of the Hyatune core
==========================

1. Design
---------

The core is a regenerative cascode cell with two return paths. Pairs A and B share the
cascodes and the 150 Ohm loads. The fast path returns each collector through an rppd
R_BF of 0.41 kOhm and a follower into pair A (2 x Nx = 10 a side), the slow path through
an R_BS of 0.72 kOhm and a follower into pair B (4 x Nx = 10 a side). Each follower output
looks like an inductor of about R_B / omega_T that resonates with the input of its pair,
and the two paths' own frequencies lie about 1.45 to 1 apart. The control moves a constant
PTAT tail of 4.0 mA (at 27 C) from pair B to pair A, and raises all four follower currents
from a PTAT floor of 0.63 mA to 2.77 mA (at 27 C, whole circuit, ``make dcsweep``).

The core is sized from the kit's npn13G2 model, first with ``sizing/ft_table.py`` (fT and
delay of one emitter against current, section 2) and then with ``sizing/core_table.py``,
which runs the schematic core loaded by the schematic driver with bench currents along
that path (section 3). The table below gives the chosen sizes.

.. csv-table:: Core devices
   :header: device, size, reason

   pair A, 2 x Nx = 10 a side, small input capacitance for the fast resonance
   pair B, 4 x Nx = 10 a side, twice pair A's input for the slow resonance
   cascodes, Nx = 4, 1.2 mA per emitter with the whole tail at 85 C
   loads, 150 Ohm, swing and loop gain at the slow end (section 4)
   R_BF, 0.41 kOhm, fast path; 0.51 of the plan's value for the extracted layout (trial 9)
   R_BS, 0.72 kOhm, slow path; the same ratio to R_BF as in the plan
   followers, Nx = 3, fT still rises over 0.63 to 3.14 mA
   follower floor, 0.63 mA at 27 C (PTAT), loop gain at the slow end at ff_hot
   follower span, 2.14 mA at VCTRL 1.5 V, fmax at ss_hot

2. Device tables
----------------

``sizing/ft_table.py`` reads the short-circuit current gain of one emitter (Nx = 1) at
10 GHz and VCE = 0.8 V and takes fT as that gain times 10 GHz. The peak figures below come
from ``python3 sizing/ft_table.py --corner C`` (``make tables`` runs all five corners).

.. csv-table:: Peak fT of one npn13G2 emitter
   :header: corner, peak fT (GHz), at IC (mA), fT at 0.05 mA (GHz), fT at 0.14 mA (GHz)

   tt,      336, 2.4, 55, 121
   ss_hot,  244, 1.9, 41, 90
   ff_cold, 457, 2.4, 75, 166

fT follows the current only below about 0.15 mA per emitter. The followers (Nx = 3) run
at 0.2 to 1.2 mA per emitter, where fT still rises, which is what lets the follower
currents stretch both ends of the range.

3. Core tables
--------------

Each point of ``sizing/core_table.py`` is one AC run of the loop opened at the cascode
collectors and one 10 ns closed-loop transient. In the AC run the main core's collectors
are driven at the replica's DC level plus the test signal, and its cascodes feed a replica
core and driver biased alike, so the returned signal sees the same load as in the closed
loop. The share s of pair A steps by 0.05, with 0.02 and 0.98 added for the ends of the
steering. ``make tables`` runs it on the drawn core as extracted by ``signoff extract``,
with the schematic driver and the schematic bias cell (one for each core of the AC deck),
a PTAT tail of 4.0 mA and follower sinks at 0.63 mA plus 2.14 mA times s (at 27 C). The
full tables are in the generated document *Core tables*; the summary below comes from
``make tables`` on the committed core, all 115 points of the five corners converged.

.. csv-table:: Extracted core: frequency and loop gain at the ends of the steering (make tables)
   :header: corner, f at s 0.02 (GHz), gain_180, f at s 0.98 (GHz), gain_180, smallest gain_180, step per 0.05 (GHz), smallest swing (V)

   tt,      12.61, 2.57, 25.69, 2.56, 2.24, 0.40 to 0.85, 0.234
   ss_hot,  10.67, 2.60, 21.09, 2.63, 2.24, 0.31 to 0.67, 0.324
   ss_cold, 10.95, 2.69, 22.72, 2.64, 2.35, 0.38 to 0.76, 0.214
   ff_cold, 15.09, 2.47, 31.55, 2.40, 2.16, 0.55 to 1.09, 0.166
   ff_hot,  14.68, 2.42, 29.12, 2.43, 2.09, 0.44 to 0.93, 0.257

The frequency rises at every step of the share, by 0.31 to 1.09 GHz for every 0.05, so the
loop moves smoothly between the paths, and the loop gain at the crossing stays at 2.09 or
more across the range at every corner, the least at ff_hot. An earlier run used an
npn13G2 diode fed 1 mA in place of the bias cell; it found no AC operating point at
ff_hot, and at its four other corners the frequencies at the ends of the steering differed
from these by up to 2.9% (document *Design failures*, section 19).

4. Trials
---------

The trials below were run with ``sizing/core_table.py`` on the core named in each row.
Rows marked as copies ran on scratch copies of the core that are not kept in the project;
the command is given where the committed script takes the change as an option.

.. csv-table:: Trials of the core
   :header: trial, change, result, decision

   1, "plan's sizes (130 Ohm, R_BF 0.8 kOhm, R_BS 1.4 kOhm, floor 0.63 mA, span 1.87 mA)", "12.04 to 23.75 GHz at tt, 14.72 GHz at ff_cold (s 0), 19.37 GHz at ss_hot (s 1), gain 2.05 to 2.23 at s 0 and 1.69 to 1.89 near s 0.3", reproduces the plan's trial; too little gain in the middle
   2, "floor 0.75 or 0.9 mA (``--floor``)", "gain at s 0.02 of 2.14 to 2.31 (0.75) and 2.26 to 2.42 (0.9); 15.25 and 15.66 GHz at ff_cold", floor 0.75 mA
   3, "whole core scaled 1.5 times (copy)", "5% faster at both ends, gain at s 0 of 1.92 to 2.09; phase noise 1.2 dB lower (document *Phase-noise budget*)", rejected: loop gain and the power row
   4, "R_BS 1.12 kOhm with pair B of 5 units (copy)", "phase noise 0.4 dB higher", rejected
   5, "loads 150 Ohm (copy)", "gain 2.50 to 2.71 at s 0.02, phase noise 1.6 dB lower, 18.97 GHz at ss_hot (s 0.98)", adopted
   6, "loads 170 Ohm (copy)", "18.67 GHz at ss_hot (s 0.98)", rejected: fast end
   7, "span 2.25 or 2.75 mA on trial 5 (``--span``)", "19.28 and 19.51 GHz at ss_hot (s 0.98)", span 2.25 mA
   8, "R_BF and R_BS at 0.9 or 0.85 of the plan (copy)", "19.84 and 20.15 GHz at ss_hot (s 0.98), 14.96 and 15.17 GHz at ff_cold (s 0.02)", 0.85 adopted
   9, "drawn core: R_B at 0.85, 0.75, 0.65, 0.60 and 0.55 of the trial-8 values, sink cascodes Nx = 2 (extracted, core_freq and osc benches)", "whole circuit at ss_hot, VCTRL 1.5: 18.02, 18.60, 18.94 and 19.32 GHz for 0.75 to 0.55; at ff_cold, VCTRL 0: 13.95 to 15.09 GHz; loop gain 2.44 or more", "0.60 adopted (R_BF 0.41 kOhm, R_BS 0.72 kOhm)"

A scaled core (trial 3) would also have needed its floor raised to keep the gain at the
slow end, which raises fmin at ff_cold. The first layout of the core, drawn on trial 7,
gave 17.48 GHz at ss_hot after extraction against 18.93 GHz on the schematic, which is
why trial 8 moves both paths up while fmin at ff_cold keeps its margin. The drawing of
trial 8 still lost 12 to 16% to extraction (document *Design failures*, section 11), and
the frequency follows R_B only as its -0.28 power, so trial 9 cut both resistors to 0.60
of their trial-8 values on the drawn core, with the trials and their runs in the document
*Layout of the Hyatune core and mirror*, section 4. Trials 1 to 8 ran on the schematic
core, trial 9 and the tables of section 3 on the extracted one.

5. Loop and bench conventions
-----------------------------

The balanced loop has no unique operating point, and the default solver stalls at some
corners. ``sizing/core_table.py`` therefore tries ``rshunt=1e12``, then source stepping
and then ``rshunt=1e10`` for each deck, in that order. A shunt of 1 TOhm on every node
moves no figure.
