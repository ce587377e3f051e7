Design failures
===============

Each failure met while building the first cut is listed with its cause and its fix.
Notes written while building the control path, the bias and the measurement code are in
the documents *Control path and bias notes*, *Phase-noise bench notes* and *Measurement
notes*.

1. Core crossing far above the band
-----------------------------------

The plan's first sizes (pair Nx = 6 a side, followers Nx = 2, no R_B) oscillated at 45 to
70 GHz with ideal currents at tt. The cause is that the 180-degree crossing of a plain
cascode cell sits near a fifth of the device fT. The fix was the driver's input on the
collectors, a 1.6 kOhm rppd R_B in each follower base and three Nx = 10 pair devices a
side, which together bring the crossing to 14 to 17 GHz at tt (document *Sizing of the
Hyatune core*, section 2).

2. Loop gain read low from a late phase reference
-------------------------------------------------

A trial loop run started its AC sweep at 1 GHz and took the phase there as the DC value.
It gave a crossing at 18.8 GHz with gain 0.94 for a core that the closed-loop transient
showed oscillating at 16.2 GHz with 0.3 V of swing. By 1 GHz the phase had already turned
a few degrees, so the search stopped later and lower on the gain curve. The sweep now
starts at 1 MHz, and the crossing finder measures the turn from the first point of an
unwrapped phase. The same trial then read 15.4 GHz and gain 1.49, in line with the
transient.

3. Follower-current tuning too narrow
-------------------------------------

The follower currents tune the core by 1.34 to 1 at tt (0.35 to 2.5 mA) where the plan
needs 1.7 to 1, and the spread of the kit's corners is -21% and +31% with constant bench
currents. The cause is that the followers run above 0.15 mA per emitter, where fT no
longer follows the current, and that larger followers at lower density load R_B with
their collector-base and substrate capacitance. This is not fixed. The first cut covers
16 to 18 GHz at tt, and the rows that need more range are open in the pending list.

4. Output power close to its limit
----------------------------------

With an 8 mA driver tail the first whole-circuit run (control path and bias as ideal
stand-ins) gave -9.25 dBm at tt and -9.51 dBm at ss_hot with VCTRL at 0, because the core's
swing at the bottom of the range does not switch the pair fully. The tail was raised to
10 mA, which gave -7.48 dBm and -7.93 dBm in the same runs.
