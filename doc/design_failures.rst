Design failures
===============

Each failure met while building the first cut is listed with its cause and its fix.
Figures of failures 1, 2 and 4 come from scratch runs of the schematic with bench
currents or ideal stand-ins for the bias blocks, which are not kept in the project; the
others come from the project's benches on the schematic, as named.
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
needs 1.7 to 1, and the spread of the kit's corners is -21% and +30% with constant bench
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

5. Bias sinks standing off during the supply ramp
-------------------------------------------------

In the first start-up run the PTAT sink that sets vcasf (``xbias.xqf``) reached a VCE of
1.67 V at tt, 0.2 ns after the ramp. The 100 uA of IBIAS needed 0.6 ns to charge the bases
of the bias mirrors, and until then the sink carried no current and its collector sat at
vcasf. A follower driving the mirror bases made the line fast, but it set the reference
diode's VCE at two VBE, 1.67 V. The fix is a 26 fF cap_cmim from VCC to the IBIAS line,
which lifts the line with a fast ramp. The largest VCE through start-up is now 1.467 V
(ff_cold).

6. Driver tail at the end of the ramp
-------------------------------------

With the bias fixed, the driver's tail reached 1.55 V at ff_hot and ff_cold for about
50 ps at the end of the ramp, because its base line ``bdrv`` was still 0.3 V low while the
driver's emitters had risen with the collectors. A 55 fF cap_cmim from VCC to ``bdrv``
brings the line up with the supply, and the tail now stays below 1.41 V.

7. Start-up time read late from a drifting clipped wave
-------------------------------------------------------

The startup bench printed 7.39 ns at tt with VCTRL 1.5 V for an output that held 90% of
its final swing from 1.5 ns on. The envelope was the fundamental fitted in one-period
windows at the final frequency. While the frequency settled by 1.5% the third harmonic of
the clipped output beat against the window and the envelope dipped by up to 19%. The
envelope is now half the peak-to-peak value of each window after the fitted offset and
slope are taken out, and a pytest case with a drifting clipped wave keeps it so.

8. Follower-sink cascodes in saturation
---------------------------------------

With vcasf 0.65 V below VCC the follower-sink cascodes ran with VBC of +0.4 to +0.5 V
and VCE of 0.32 to 0.38 V at every corner, below the 0.4 V that the kit's model states as
its range. vcasf now sits 0.75 V below VCC, which gives the cascodes 0.44 V or more. At
ss_hot and ss_cold with VCTRL 1.5 V the span sinks, the floor sinks and the tail devices
still run at 0.31 to 0.38 V (``make oppoint``), because the follower emitters sit at only
1.1 to 1.2 V there. This is open.

9. Control input pulled up during the supply ramp
-------------------------------------------------

The converter's input device has 3 pF of gate, and its source rises with the supply, so
VCTRL is pulled up by 0.9 to 1.4 V during the ramp and returns through the 1 kOhm source
in about 3 ns (document *Control path and bias notes*, section 5). The start-up row is
met in spite of it (2.50 ns at worst), because the oscillation grows while the frequency
is still settling. It is open, and a smaller input device or a lower source impedance
would cut it.
