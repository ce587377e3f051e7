Sizing of the Hyatune core
==========================

1. Device tables
----------------

The core is sized from the kit's npn13G2 model through ``sizing/ft_table.py``, which
reads the short-circuit current gain of one emitter (Nx = 1) at 10 GHz and VCE = 0.8 V
and takes fT as that gain times 10 GHz. The delay column of its CSV output is
1/(2 pi fT). The peak figures below come from ``python3 sizing/ft_table.py --corner C``
at each corner named (``make tables`` runs all five).

.. csv-table:: Peak fT of one npn13G2 emitter
   :header: corner, peak fT (GHz), at IC (mA), fT at 0.05 mA (GHz), fT at 0.14 mA (GHz)

   tt,      336, 2.4, 55, 121
   ss_hot,  244, 1.9, 41, 90
   ff_cold, 457, 2.4, 75, 166

fT rises in proportion to current only below about 0.15 mA per emitter. Above that the
diffusion charge takes over and fT flattens towards its peak. The corner spread of the
peak is 1.87 to 1, which is wider than the frequency budget of the architecture allows
for (section 5 of the architecture assumes +21% and -20%).

2. Trial sizings
----------------

The figures of this section come from scratch AC and transient runs of the schematic
core with ideal bench currents, which are not kept in the project.

With the plan's first sizes (pair Nx = 6 a side, no R_B) the loop crossed 180 degrees
between 45 and 70 GHz. Loading the collectors with the driver's input brought it to
30 to 37 GHz, and a series rppd R_B of 1 to 2 kOhm in each follower base to 20 to 30 GHz.
Larger pairs slow the loop further, because the follower's inductive output resonates
with the pair's input capacitance. Large followers at low current density would tune
strongly through their fT, but their collector-base and substrate capacitance forms a
pole with R_B that costs more gain than the tuning is worth (gain at the crossing fell
from 1.6 to 0.6 going from Nx = 2 to Nx = 8 at R_B = 2 kOhm). The chosen core is three
Nx = 10 pair devices a side, Nx = 4 cascodes, 130 Ohm loads, 1.4 kOhm R_B and Nx = 3
followers, loaded by the driver's Nx = 4 pair with its 10 mA tail.

3. Core tables
--------------

``sizing/core_table.py`` runs the schematic core loaded by the schematic driver, with
bench currents for the tail and both follower sinks, at the five corners. Each point
is one AC run of the opened loop (a replica core loads the followers) and one closed-loop
transient. The full tables are in the generated document *Core tables*; the frequency
of oscillation at tail 4.0 mA is summarised below (``make tables``, 11 minutes on four
processes while other runs shared the machine).

.. csv-table:: Oscillation frequency (GHz) against follower current, tail 4.0 mA
   :header: corner, 0.35 mA, 0.5 mA, 1.0 mA, 1.5 mA, 2.5 mA, gain_180 at 0.5 mA, gain_180 at 2.5 mA

   tt,      14.78, 15.45, 17.05, 18.36, 19.80, 1.65, 2.41
   ss_hot,  11.86, 12.31, 13.51, 14.47, 15.57, 1.36, 1.98
   ss_cold, 13.32, 13.85, 15.42, 16.71, 18.00, 2.07, 2.78
   ff_cold, 18.92, 19.76, 21.94, 23.75, 25.64, 1.94, 2.75
   ff_hot,  16.69, 17.30, 18.97, 20.26, 21.81, 1.26, 2.01

The tables answer the question of section 14 of the architecture. The follower-tuned
resonance does not reach 13.2 to 22.5 GHz with a loop gain of 2 at both ends.

- The follower current tunes the frequency by 1.34 to 1 at tt (0.35 to 2.5 mA), not the
  1.7 to 1 that the plan needs. Most of the tuning comes from the follower slewing into
  the pair's input at low current, which is a large-signal effect; the small-signal
  crossing moves only from 14.5 to 17.8 GHz.
- The tail current hardly moves the frequency (2% from 4.0 to 4.5 mA at tt) but raises
  the gain, so a 1.25 to 1 tail span buys gain at the top of the range, not range.
- The corner spread with constant bench currents is -21% (ss_hot) and +30% (ff_cold).
  Covering 16 to 18 GHz at every corner would need about 1.8 to 1 of tuning at tt.
- The gain at the crossing stays below 2 at the bottom of the range at every corner,
  and falls to about 1 at ff_hot with 0.35 mA in the followers.

The first cut is therefore sized to meet the range at tt, where 16.0 to 18.0 GHz needs
only 1.13 to 1, and the follower floor is set to 0.5 mA to keep the hot corners
oscillating at the bottom of the range. The rows that need more tuning stay open in the
pending list with their best figures.
