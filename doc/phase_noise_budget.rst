Phase-noise budget
==================

1. Budget
---------

The phase noise of Hyatune at 1 MHz offset, with the oscillator trimmed to 17 GHz, is
split among four groups of sources. White device noise in the core and the driver acts
through the impulse-sensitivity function. Low-frequency noise of the tail and follower
currents and of the control voltage acts as frequency modulation,
L = (K s_n)^2 / (2 f_off^2). The plan's budget is set beside the first cut's estimate in
the table below. The first cut's figures are from the ``pnoise`` bench in
``signoff run signoff/hyatune.toml`` at tt, on the schematic; the method and its
assumptions are in the document *Phase-noise bench notes*.

.. csv-table:: Phase noise at 1 MHz offset, 17 GHz, tt (dBc/Hz)
   :header: source, plan budget, first cut, design rule

   core devices and loads, -88.0, -73.8, swing as large as the headroom allows
   "  base resistors R_B", (not budgeted), -77.0, R_B sets the frequency
   "  follower shot noise", (in the core line), -78.5,
   "  pair", (in the core line), -82.1,
   "  load resistors", (in the core line), -89.0,
   "  cascode base current", (in the core line), -110.3,
   "tail, follower sinks and references", -89.0, -81.2, sinks degenerated 0.29 V or more
   "  as frequency modulation", , -85.3,
   "  white, near the harmonics", , -83.4,
   "control path (converter and reference A)", -89.1, -96.7, 5 to 9 nV/rtHz at 3.5 GHz/V
   1 kOhm control source, -95.0, -99.9, not the IP's own
   driver, -100.0, -105.7, fed from the collectors
   total, -83.5, -73.1, limit -78 at every corner

The trim put the oscillator at 17.004 GHz with VCTRL at 0.724 V, where the tuning gain
is 3.49 GHz/V, the sensitivity to the tail current 0.33 GHz/mA and to each follower
current 2.26 GHz/mA. The bench ran at tt only. At the other four corners 17 GHz lies
outside the control range, so no figure is printed there.

2. Supply current
-----------------

The specification asks for a budget that sets the supply current near 18 mA. The first
cut draws more, as the table below shows. The split comes from an operating point of the
whole circuit at tt with each block's supply pin on its own 0 V source.

.. csv-table:: Supply current at tt (mA)
   :header: block, VCTRL 0, VCTRL 0.73, VCTRL 1.5

   converter (feed and both input paths), 8.7, 8.7, 10.0
   bias, 3.4, 3.4, 3.4
   core with the tail and follower sinks, 5.0, 6.9, 10.0
   driver and its on-chip loads, 4.8, 4.8, 4.8
   driver current through the off-chip loads, 4.9, 4.9, 4.9
   total, 26.8, 28.7, 33.0

The power row is met (66.9 to 82.5 mW against 90 mW). The converter takes 8.7 mA where
the plan gave it 3.0, because its feed is mirrored 1:1 from a diode to halve the gate
noise on the feed, and the driver takes 10 mA instead of 8 to keep 2 dB over the output
power limit.

3. What the first cut shows
---------------------------

The estimate misses the limit by 4.9 dB. The plan's budget left out R_B, whose thermal
noise (4.8 nV/rtHz for 1.4 kOhm) sits in series with the loop at the follower base, where
the impulse sensitivity is 14 times that of the collector. R_B and the follower shot noise
together make up the core line. Both fall with a smaller R_B and a larger follower current,
but a smaller R_B raises the frequency, which must then be brought back with more pair
capacitance and therefore more tail current. The current budget above has no room for
that while the converter and the driver take 20 mA between them, so the next step is to
cut the converter's feed current and then to trade it for core current.
