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
runs across the top. The 140 cells take 122 x 64 um.

Collector and base buses are Metal1 and the emitter bus is a narrow Metal2 line through
the emitter pads. Vertical Metal3 trunks join the rows: pcp up the middle wall from
every pair row to the cascode emitters, and inpa and inpb one wall either side from
their own rows up to the follower row, where each trunk ends on the emitter bus of the
follower that the parent returns to it. itaila runs on a Metal3 trunk on the axis and
itailb on two trunks either side of it, joined by Metal4 below the array. Apart from
these, only the emitter buses of the pair rows, the cascode base bus, the ground lines
and the rail cross the axis. The script checks that antiphase nets keep 5 um apart on
every metal; the closest are pcp and pcn, inpa and inna, and inpb and innb, at 9.05 um.

1.2 Mirror
~~~~~~~~~~

MIRROR_DESIGN

1.3 Labels
~~~~~~~~~~

The nets below are labelled on metal in the top cell of the core.

.. csv-table:: Labelled nets of the core
   :header: net, layer, place

   "vcc, gnd, vcas", Metal1, "supply rail, bottom ground line, cascode base bus, on the axis"
   itaila, Metal3, trunk end below the array
   itailb, Metal4, strap below the array
   "inpa, inna, inpb, innb", Metal3, trunk ends on the follower row
   "fap, fan, fbp, fbn", Metal2, follower emitter buses beside the trunk ends
   "colp, coln", Metal2, strap joining the load and both R_B
   "ccp, ccn", Metal4, cascode collector line ending under the colp strap
   "pcp, pcn", Metal3, collector trunk
   "bfap, bfan, bfbp, bfbn", Metal1, R_B base end

MIRROR_LABELS

2. Checks
---------

CHECKS

3. Wiring capacitance
---------------------

The wiring capacitance of each net of the core, summed over everything it couples to, is
given below for the p side; the n side is its mirror image and has the same figures.

.. csv-table:: Extracted wiring capacitance per net of the core (fF)
   :header: net, total, to gnd, largest coupling

   inpa,   17.6, 10.2, itaila 4.30
   inpb,   31.0, 18.2, itailb 8.66
   pcp,    43.7, 24.7, itailb 7.94
   fap,     2.7,  1.3, bfap 0.57
   fbp,     2.7,  1.3, bfbp 0.57
   bfap,    2.1,  1.3, fap 0.57
   bfbp,    2.1,  1.3, fbp 0.57
   colp,    2.8,  2.0, vcc 0.40
   ccp,     3.4,  2.2, pcp 0.78
   itaila, 46.0, 18.8, itailb 9.98
   itailb, 86.0, 41.6, itaila 9.98
   vcas,    9.3,  7.0, pcn 0.80
   vcc,    37.5, 33.3, fan 0.53

Most of the capacitance on the pair nets belongs to the kit cells and the bus between
neighbouring cells, about 0.5 fF to ground on each base and each collector per cell.
Narrowing the pair rows' base bus to the height of the kit's base strip took only
1.1 fF off inpa in a scratch extraction, and the via to the trunk then broke the
enclosure rule, so the bus keeps its width.

MIRROR_CAPS

4. Core frequency before and after extraction
---------------------------------------------

CORE_FREQ

5. Mirror ratios before and after extraction
--------------------------------------------

MIRROR_ROW
