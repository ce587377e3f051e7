Phase-noise budget
==================

1. Budget
---------

The phase noise of Hyatune at 1 MHz offset, with the oscillator trimmed to 17 GHz, is
split among the core, the tail and follower-sink mirrors, the control path, the 1 kOhm
control source and the driver. White device noise in the core and the driver acts through
the impulse-sensitivity function. Low-frequency noise of the tail split, the follower
currents and the control voltage acts as frequency modulation,
L = (K s_n)^2 / (2 f_off^2), with K the sensitivity that the bench measures. The method
and its assumptions are in the document *Phase-noise bench notes*; every figure is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient.

The table gives the plan's budget beside the pnoise bench's lines at every corner, on the
whole circuit with the core and the mirror extracted (``signoff run signoff/hyatune.toml``, the run named in the README's results table).

.. csv-table:: Phase noise at 1 MHz offset, 17 GHz (dBc/Hz)
   :header: line, plan, tt, ss_hot, ss_cold, ff_cold, ff_hot

   core devices and resistors, -75.5, -75.10, -74.58, -73.22, -74.79, -75.59
   "  pair A", , -79.39, -78.68, -77.29, -82.12, -82.05
   "  R_BF", , -80.58, -79.43, -77.93, -86.11, -85.26
   "  fast followers", , -83.85, -81.54, -80.73, -89.79, -88.51
   "  pair B", , -84.55, -93.03, -88.24, -79.77, -81.13
   "  R_BS", , -94.04, -91.41, -92.31, -81.40, -83.31
   "  slow followers", , -94.92, -97.02, -98.23, -85.51, -86.94
   "  loads", , -86.45, -88.45, -86.72, -85.35, -85.92
   "  cascodes", , -107.44, -105.09, -106.82, -111.24, -108.28
   tail and follower mirrors, -84.0, -78.87, -82.38, -79.32, -78.54, -78.29
   "  as frequency modulation", , -79.97, -85.59, -81.12, -79.62, -79.22
   "  white, near the harmonics", , -85.38, -85.21, -84.01, -85.11, -85.43
   control path, -87.0, -83.37, -93.52, -87.16, -84.08, -81.55
   1 kOhm control source, -91.7, -89.48, -93.00, -90.76, -93.69, -89.56
   driver, -100.0, -101.55, -100.41, -100.48, -104.09, -102.87
   total, -74.5, -73.04, -73.80, -72.07, -72.88, -72.96
   "total, stationary shot noise", , -72.87, -74.09, -72.22, -72.72, -72.75

The trim put 17 GHz at VCTRL 0.79 V at tt (tuning gain 11.1 GHz/V), 1.17 V at ss_hot
(6.8 GHz/V), 1.07 V at ss_cold, 0.56 V at ff_cold and 0.48 V at ff_hot. Where 17 GHz lies
low in the range (the ff corners) the slow path carries much of the tail, and pair B, R_BS
and the slow followers rise into the core line; at the slow corners pair A and R_BF lead.

The core's white noise is weighted by each device's current over the cycle (quasi-static
shot noise, section 3). The stationary figure, with every device's shot noise at its
operating-point current, is given in the last line; on the whole circuit the weighting
moves the total by 0.3 dB at most, against 1.1 dB on the core alone.

2. Supply current
-----------------

The supply current at tt is split by block in the table below, from ``make dcsweep``
(DC, no oscillation, each block on its own supply net) and from the osc bench (average
over steady oscillation).

.. csv-table:: Supply current at tt (mA)
   :header: block, VCTRL 0, VCTRL 0.75, VCTRL 1.5, plan at 17 GHz

   converter and references (hyatune_vi), 3.12, 3.10, 4.41, 2.5
   bias (hyatune_bias), 2.22, 2.22, 2.23, 1.0
   "core, mirror and driver (rest of the DC total)", 17.90, 19.62, 26.50, 19.6
   "whole circuit, DC", 23.24, 24.93, 33.14, 23.1

Supply power at tt from the osc bench is 58.1 mW at VCTRL 0 and 82.9 mW at 1.5 V, within
the 90 mW row. The core takes the plan's 4.0 mA of tail and 2.5 to 11.1 mA of follower
current (four sinks, 0.63 to 2.77 mA each). The converter and the bias take 2.2 and 1.2 mA
more than the plan at the top of the range, because the follower-sink reference copies
the span at only 1.2 to 1 and the bias lines carry their current for start-up speed; that
current buys no phase noise.

3. Attempts on the row
----------------------

The levers of the architecture were tried in the order below. Attempts 1 to 4 ran on the
schematic core and driver with ideal bench currents in a scratch study that is not kept
in the project; they compare the core's own lines only. Attempt 5 is the bench on the whole
circuit.

.. csv-table:: Attempts on the phase-noise row (dBc/Hz at 1 MHz, 17 GHz, tt unless named)
   :header: attempt, lever, before, after, decision

   1, "core scaled 1.5 times (pairs, followers, tail and sinks), stationary", -74.32, -75.56, "rejected: loop gain at the slow end 1.92 to 2.09, and 14 mW more"
   2, "R_BS 1.12 kOhm with pair B of 5 units", base, 0.4 dB higher, rejected
   3, "loads 150 Ohm instead of 130 Ohm, for swing", -75.12, -76.74, adopted
   4, "shot noise weighted by each device's current waveform", -76.54 (stationary), -77.61, "adopted in the bench; ss_hot -76.77, ff_cold -75.56"
   5, "drawn core with R_B cut to 0.60 for extraction, whole circuit, mirror and control path", -77.61 (core alone), -73.04, "forced by fmax after extraction"

Attempt 5 is not a lever but the cost of the layout: R_B had to fall to 0.41 and 0.72 kOhm
to reach 18 GHz at ss_hot on the extracted core, which cut the swing at the top of the
range from 0.40 to 0.34 V, and the whole circuit adds the tail, control and source lines
that the core study left out.

4. What the figures show
------------------------

The row is missed at every corner, by 4.2 to 5.9 dB. The core alone gives -73.2 to -75.6 dBc/Hz, with pair
A and the fast R_B leading; the tail split and the follower sinks add -78.3 to -82.4 as frequency
modulation, and the control path -81.6 to -93.5. Scaling the core toward the 90 mW row buys about
1.2 dB for 1.5 times the current (attempt 1) and costs the loop gain at the slow end, and
the extracted capacitance already takes the frequency margin that a larger core would
need. The row stays in the pending list with its best figure; the stretch row of -84 dBc/Hz
is out of reach for this core.
