Layout of the Hyatune core and mirror
=====================================

1. Design
---------

The cells ``hyatune_core`` and ``hyatune_mirror`` are drawn by ``layout/draw_cells.py``
with gdstk. The script reads the device list of each schematic in ``cells/`` and takes
every npn13G2 and rppd from it, so a change of Nx or of a resistor's w and l in the
schematic moves the drawing with it. The placement of each cell is a table of rows in
the script. ``make layout`` writes ``build/layout/hyatune_core.gds`` and
``build/layout/hyatune_mirror.gds``, which are never committed, and ``make layout-png``
draws ``doc/layout_core.png`` and ``doc/layout_mirror.png`` with KLayout.

Every npn13G2 is the kit's fixed cell from ``sg13g2_pr.gds``. That cell is one emitter
(Nx = 1, 0.07 x 0.9 um) inside its own substrate-tie ring, so an Nx = 10 device is drawn
as ten cells in a row, 5.8 um apart, where neighbours share one ring wall. LVS merges the
parallel cells into the schematic's devices. Rows share their horizontal walls as well,
and Metal1 ground lines with contacts run on the walls. The kit's own multi-emitter
PCell would be smaller (23 x 7 um against 58 x 7 um at Nx = 10), but the kit's DRC deck
refuses it (nSDB.e at every base contact, and CntB.h1), so both cells use the fixed cells.

1.1 Core
~~~~~~~~

The core is mirror-symmetric about its vertical axis, with the p side on the left and the
n side on the right. From the bottom, each side holds six pair rows of ten cells in the
order B, A, B, B, A, B, so pairs A and B share one centroid and their offsets track.
Above them sit the cascode row (Nx = 4, centred on the middle wall) and the follower row,
which is flipped so that the follower bases face R_BF and R_BS standing right above
them. The fast followers lie inside the middle wall and the slow ones outside it. The
tops of R_BF and R_BS meet the bottom of the load at the colp strap, and the supply rail
runs across the top. The 140 cells take 122 x 61 um.

Collector and base buses are Metal1 and the emitter bus is a narrow Metal2 line through
the emitter pads. Vertical Metal4 trunks join the rows: pcp up the middle wall from
every pair row to the cascode emitters, and inpa and inpb one wall either side, each
from the lowest row of its own pair up to the follower row, where it ends beside the
emitter bus of the follower that the parent returns to it. itaila runs on a Metal3 trunk
on the axis and itailb on two trunks either side of it, joined by Metal4 below the array.
Apart from these, only the emitter buses of the pair rows, the cascode base bus, the
ground lines and the rail cross the axis. The script checks that antiphase nets keep
5 um apart on every metal; the closest are pcp and pcn, inpa and inna, and inpb and
innb, at 9.05 um.

1.2 Mirror
~~~~~~~~~~

The mirror holds one device a row, 19 rows in all, each row left-aligned with its
emitter resistor in one column at the right. From the bottom, the tail outputs and
their references are placed as qa1, qb1, qa2, qb2, qra, qrb, qb3, qa3, qb4, qa4. The
outputs of A and B alternate and mirror about the wall between the two references, so
both sets share one centroid with their references beside them. The follower sinks
follow as qs1, qs3, qsr, qs4, qs2, with the p sinks of both paths below their reference
and the n sinks above it, and the four sink cascodes (Nx = 2) go on top. Collectors, bases and
the sink-cascode emitters run on Metal3 trunks in a channel left of the rows, and the
resistor tops meet a Metal1 ground line at the right. The cell takes 88.5 x 121.4 um.

1.3 Labels
~~~~~~~~~~

The nets below are labelled on metal in the top cell of the core.

.. csv-table:: Labelled nets of the core
   :header: net, layer, place

   "vcc, gnd, vcas", Metal1, "supply rail, bottom ground line, cascode base bus, on the axis"
   itaila, Metal3, trunk end below the array
   itailb, Metal4, strap below the array
   "inpa, inna, inpb, innb", Metal4, trunk ends on the follower row
   "fap, fan, fbp, fbn", Metal2, follower emitter buses beside the trunk ends
   "colp, coln", Metal2, strap joining the load and both R_B
   "ccp, ccn", Metal4, cascode collector line ending under the colp strap
   "pcp, pcn", Metal4, collector trunk
   "bfap, bfan, bfbp, bfbn", Metal1, R_B base end

Every net of the mirror is labelled, as the table below gives.

.. csv-table:: Labelled nets of the mirror
   :header: net, layer, place

   "itra, itrb, ifloor, vcasf, itaila, itailb, fap, fan, fbp, fbn, c1 to c4", Metal3, trunk at its lowest tap
   "era, erb, ea1 to ea4, eb1 to eb4, ispan, es1 to es4", Metal2, emitter bus beside its resistor
   gnd, Metal1, lowest ground line

2. Checks
---------

Both cells are checked by ``signoff run signoff/hyatune_core.toml`` and
``signoff run signoff/hyatune_mirror.toml``, which run the kit's KLayout DRC deck on
one thread, LVS with Magic and netgen, and a capacitance-only extraction that the
cell's bench then simulates. The results of the last run are given below.

.. csv-table:: Sign-off of the drawn cells
   :header: check, hyatune_core, hyatune_mirror

   DRC, no violation, no violation
   LVS, 24 devices and 17 ports match, 34 devices and 12 ports match
   wiring capacitance, 308.9 fF, 371.3 fF
   rows, "core_fmin 15.47 GHz (16.0 at most), core_fmax 21.20 GHz (18.0 at least)", "mirror_tail_ratio 3.92 to 4.15 (3.8 to 4.3)"
   planted fault, "rb_short, refused by LVS", "tail_ratio, 2.05 at share 0.98 at all five corners"

The rb_short fault straps R_BS of the p side with Metal1, and LVS reports the missing
resistor and the merged nets. The tail_ratio fault moves the collectors of two of the four
tail-A outputs to itailb and redraws the layout from the patched schematic, so the tail
that carries the total at share 0.98 copies its reference at about 2:1. The script's own
check (every device drawn, every port and probed net labelled, antiphase nets 5 um or more
apart) runs on every ``make layout``.

3. Wiring capacitance
---------------------

The wiring capacitance of each net of the core, summed over everything it couples to, is
given below for the p side; the n side is its mirror image and has the same figures.

.. csv-table:: Extracted wiring capacitance per net of the core (fF)
   :header: net, total, to gnd, largest coupling

   inpa,   16.4,  9.6, itaila 4.21
   inpb,   30.3, 17.9, itailb 8.47
   pcp,    43.3, 24.6, itailb 7.80
   fap,     2.6,  1.3, bfap 0.57
   fbp,     2.6,  1.3, bfbp 0.57
   bfap,    2.1,  1.3, fap 0.57
   bfbp,    2.1,  1.3, fbp 0.57
   colp,    2.7,  1.8, vcc 0.40
   ccp,     3.2,  1.9, pcp 0.81
   itaila, 45.4, 18.8, itailb 9.98
   itailb, 84.8, 41.6, itaila 9.98
   vcas,    9.2,  7.0, pcn 0.79
   vcc,    36.9, 32.7, fan 0.53

Most of the capacitance on the pair nets belongs to the kit cells and the bus between
neighbouring cells, about 0.6 fF per cell on each base and each collector. Moving the
pcp and input trunks from Metal3 to Metal4, and starting each input trunk at the lowest
row of its own pair, took 1.2 fF off inpa and 0.4 fF off pcp, worth 0.4% of the fast end.
Narrowing the pair rows' base bus to the height of the kit's base strip took only 1.1 fF
off inpa in a scratch extraction, and the via to the trunk then broke the enclosure rule,
so the bus keeps its width.

The mirror's nets that reach the core or carry a reference are given below.

.. csv-table:: Extracted wiring capacitance per net of the mirror (fF)
   :header: net, total, to gnd, largest coupling

   itaila, 32.3, 17.8, itra 6.80
   itailb, 33.5, 16.9, itrb 6.07
   itra,   48.9, 26.8, itaila 6.80
   itrb,   47.2, 28.7, itailb 6.07
   fap,     2.6,  1.5, vcasf 0.48
   fan,     2.9,  2.1, c2 0.47
   fbp,     2.8,  1.7, vcasf 0.52
   fbn,     2.8,  1.8, vcasf 0.47
   ifloor, 19.4, 11.0, c1 2.34
   ispan,   7.2,  5.6, body of xrsr 0.55
   vcasf,  12.3,  7.7, c2 1.14

4. Extraction
-------------

4.1 Where the frequency goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With R_BF of 0.68 kOhm and R_BS of 1.19 kOhm, extraction took the core's fast end
(``core_freq`` at ss_hot, share 0.98) from 21.12 to 18.57 GHz and its slow end (ff_cold,
share 0.02) from 16.26 to 13.62 GHz. About a third of the loss comes from the kit cells
themselves. The model of each Nx = 1 cell carries its own substrate network (21.5 fF in
series with 400 Ohm, against 8 fF for one Nx = 10 device) and a collector-substrate
junction that scales as Nx to the power 0.8, so sixty cells on pcp load it more than six
Nx = 10 instances. The schematic with its pair devices split into Nx = 1 units gives 20.25
and 15.67 GHz. The rest is wiring. Dropping the wiring capacitors of one net pair at a time
from the extracted netlist gives the fast end below.

.. csv-table:: Fast end of the extracted core with the wiring of some nets dropped (ss_hot, share 0.98)
   :header: dropped, GHz

   none, 18.57
   "inpa, inna", 19.68
   "pcp, pcn", 19.32
   "inpb, innb", 18.49
   "itaila, itailb", 18.13
   all, 20.25

Note that the tail nets' capacitance raises the fast end. The schematic, which has no
wiring and is fed by ideal tail sources, also tunes differently with the resistors below:
at tt it flattens near 21 GHz above share 0.5 (21.23 GHz at 0.5, 19.93 GHz at 0.9), while
the extracted core rises at every step to 25.2 GHz. The return resistors are therefore
chosen on the extracted core only, and the schematic tables of the core no longer predict
the drawn core at these values.

4.2 Chosen values
~~~~~~~~~~~~~~~~~

The frequency of the extracted core goes only as about R_B to the power -0.28, because
much of the resonance now lies in fixed capacitance. Both return resistors were scaled
together, which keeps R_BS at 1.75 times R_BF and the two paths as close as before. In the
whole circuit the sink cascodes of the mirror hang on the pair inputs as well, and with
Nx = 4 they took 4.4% off the fast end of a ``core_freq`` variant that has them
(20.09 to 19.20 GHz). At Nx = 2 that loss is gone (20.11 GHz), and 1.6 mA per emitter at
the top (ff_hot) stays below the model's high-injection knee of 2.25 mA per emitter. The
values below were adopted.

.. csv-table:: Values changed for extraction
   :header: device, before, now, reason

   "R_BF (xrbfp, xrbfn)", "0.68 kOhm, l = 2.86 um", "0.41 kOhm, l = 1.61 um", fast end at ss_hot after extraction
   "R_BS (xrbsp, xrbsn)", "1.19 kOhm, l = 5.18 um", "0.72 kOhm, l = 3.03 um", 1.75 times R_BF
   sink cascodes (xqk1 to xqk4), Nx = 4, Nx = 2, load on the pair inputs
   "pcp, inpa, inpb trunks", Metal3, Metal4, wiring on the fast nets

Lower R_B costs swing. At ss_hot with share 0.98 half the differential collector swing
falls from 0.40 to 0.34 V, and at tt with share 0.5 it is 0.34 V.

4.3 Tuning and loop gain
~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the extracted core with bench currents at eleven shares, from
``signoff sim signoff/hyatune_core.toml core_freq --corner tt,ss_hot --at share=...``.
The frequency rises at every step, by 0.6 to 1.7 GHz per 0.1 of the share, so the loop
moves between the paths without a jump.

.. csv-table:: Frequency of the extracted core against the share of pair A (GHz)
   :header: share, tt, ss_hot

   0.02, 12.81, 10.76
   0.1,  13.58, 11.36
   0.2,  14.69, 12.26
   0.3,  15.90, 13.27
   0.4,  17.23, 14.40
   0.5,  18.73, 15.65
   0.6,  20.39, 17.00
   0.7,  22.13, 18.33
   0.8,  23.41, 19.48
   0.9,  24.37, 20.21
   0.98, 25.21, 21.20

At ff_cold and ff_hot, shares 0.3 to 0.9 in steps of 0.1 rise from 19.33 to 29.27 GHz and
from 18.36 to 28.14 GHz, again at every step. The whole circuit with the extracted core
and mirror, run by ``signoff sim signoff/hyatune.toml osc`` and ``loop`` at every corner
with VCTRL at 0 and 1.5 V, gives the figures below. They depend on the converter and
bias cells as they stood at the run, which set the follower currents (2.3 mA at ss_hot,
VCTRL 1.5 V, against 3.1 mA in ``core_freq``).

.. csv-table:: Whole circuit on the extracted core and mirror
   :header: corner, f at 0 V (GHz), f at 1.5 V (GHz), gain_180 at 0 V, gain_180 at 1.5 V

   tt,      12.11, 23.87, 2.53, 2.63
   ss_hot,  10.24, 18.76, 2.45, 2.56
   ss_cold, 10.47, 20.69, 2.64, 2.61
   ff_cold, 14.54, 30.25, 2.45, 2.51
   ff_hot,  14.23, 27.60, 2.35, 2.58

5. Core frequency before and after extraction
---------------------------------------------

The table below gives ``core_freq`` at both ends of the steering on the schematic
(``--schematic``) and on the extracted layout, with the values of section 4.2.

.. csv-table:: Core frequency with bench currents (GHz)
   :header: corner, schematic at 0.02, extracted at 0.02, schematic at 0.98, extracted at 0.98

   tt,      15.14, 12.81, 20.82, 25.21
   ss_hot,  12.58, 10.76, 21.20, 21.20
   ss_cold, 12.95, 11.08, 24.13, 22.18
   ff_cold, 18.52, 15.47, 25.23, 30.64
   ff_hot,  17.91, 14.94, 23.12, 29.23

At share 0.98 the schematic is in the flat region of section 4.1 and is not a guide.

6. Mirror ratios before and after extraction
--------------------------------------------

``mirror_dc`` holds the outputs at their operating voltages in the parent and feeds the
references from bench currents. Its figures are the same on the schematic and on the
extracted layout to the fourth digit, because the extraction adds capacitance only. The
tail that carries the total copies its reference at 3.92 to 4.15 over the five corners,
and the follower sinks deliver 0.66 to 0.91 mA at share 0.02 and 2.94 to 3.16 mA at
share 0.98.

In the parent's operating point (``make oppoint``) every tail device keeps 97.5% or more
of its current at VCE 0.8 V with the same base and emitter voltages, the least being
97.53% at ss_cold with VCTRL 1.5 V, where the tail sits at VCE 0.28 V and VBC 0.56 V.
The sink cascodes sit at VCE 0.37 to 0.48 V with VBC of 0.39 to 0.52 V, set by vcasf.
