Design failures
===============

Each failure met while building Hyatune is listed with its cause and its fix, the first
cut's in sections 1 to 9 and the two-path core's from section 10 on. Figures of failures
1, 2 and 4 come from scratch runs of the schematic with bench currents or ideal stand-ins
for the bias blocks, which are not kept in the project; the others come from the
project's benches, as named. Runs named ``build/...`` were scratch runs of the bench
named, on the cells of the time, and are not kept.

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

10. Two-path core with the plan's sizes
---------------------------------------

The plan's sizes (130 Ohm loads, R_BF 0.8 kOhm, R_BS 1.4 kOhm, floor 0.63 mA) reproduced
the plan's trial at the ends (12.04 to 23.75 GHz at tt) but gave a loop gain of only 1.69
to 1.89 near a share of 0.3, where neither path dominates. The cause is that both pairs
then run at part of the tail while each loads the other's collectors. The fix was a 0.75 mA
floor and 150 Ohm loads, which hold the gain at 2.0 or more across the range (document
*Sizing of the Hyatune core*, trials 1, 2 and 5).

11. Extracted core 12 to 16% slower than the schematic
------------------------------------------------------

The first drawing of the two-path core (R_BF 0.68 kOhm, R_BS 1.19 kOhm) gave 18.57 GHz at
ss_hot with 98% of the tail in pair A and 13.62 GHz at ff_cold with 2%, against 21.12 and
16.26 GHz on the schematic (core_freq bench). About 4% comes from the kit's Nx = 1 cells,
whose substrate capacitance per emitter is about 2.7 times that of one Nx = 10 device, and
about 8% from the wiring, mostly on inpa and pcp. Moving the trunks to Metal4 won 0.4%.
The fix was to cut R_BF to 0.41 kOhm and R_BS to 0.72 kOhm, since the frequency goes only
as R_B to the power -0.28, and to halve the sink cascodes (Nx = 2), which load the pair
inputs (document *Layout of the Hyatune core and mirror*, section 4). The schematic of the
core now runs flatter than the drawn core above a share of 0.5, because its Nx = 10
devices carry less capacitance on the tail nodes; the rows are judged on the extracted
core.

12. Mirror refused by LVS with estimated wire loads
---------------------------------------------------

The mirror's schematic kept its estimated wire loads once it was drawn, and LVS refused
them as ideal elements. A drawn cell takes its wiring from the extraction, so the loads
were removed from the mirror and the core.

13. Benches probing devices of the extracted cells
--------------------------------------------------

With the core and mirror extracted, the osc, startup and sweep benches stopped with "no
such device" on every probe of a core device by name, because the extraction flattens each
Nx = 10 device into unnamed Nx = 1 units. The generated probe sections now read only
labelled nets: the tail currents from the voltages across the mirror's emitter resistors,
the pair's gm from the tail current as I/(2 Vt) a side, and each VCE from the nets of a
device's collector and emitter.

14. Quasi-static shot-noise weighting read the last sweep point
---------------------------------------------------------------

The pnoise bench weights each device's shot noise by its current over the cycle, taken
from a DC sweep of the device at its instantaneous base-emitter voltage. Reading the
device current as ``@q[ic]`` after the sweep returned only the last point, so the weighted
shot noise came out about 15 dB high (-58.4 against -73.0 dBc/Hz stationary at tt). The
currents now come from the sweep's driving sources, each waveform is scaled to its
operating-point mean, and the bench stops if that ratio lies outside 0.5 to 2.

15. Control path over its current and input budgets
---------------------------------------------------

The first converter for the two-path core took about 9 mA with the bias, had 1.5 pF on
VCTRL from its wide p-channel input devices, finished its split within 0.45 V (19 GHz/V at
17 GHz) and latched at low VCTRL in its span converter, a flipped p-channel follower. The
converter was redrawn with narrow VCTRL devices (0.39 to 0.80 pF), a split over about
1.25 V whose first pair runs from the flat line, and a span from two plain followers. It
takes 3.1 to 4.4 mA and the bias 2.2 mA at tt, still above the plan's 2.5 and 1.0 mA,
because the follower-sink reference copies the span at only 1.2 to 1 and the bias lines
need their current for start-up speed (document *Control path of Hyatune*, section 3).

16. Collector-emitter overshoot in start-up
-------------------------------------------

In steady oscillation no npn13G2 of the core or the mirror passes 1.31 V and the driver
stays at 1.22 V, but through the supply ramp seven of the ten start-up points pass 1.5 V,
the worst 1.67 V on the driver pair at ff_hot with VCTRL 0 (startup bench, scratch run
``build/hd/base``). Two mechanisms add up. During the 100 ps ramp the core collectors
trail VCC by 0.5 V while the cascodes charge the pair collectors, and the slow followers'
emitters trail by another volt (1.53 V at ss_cold). After the ramp the PTAT line ``vbp``
settles from below with a time constant of about 3 ns and VCTRL is kicked up by 0.8 to
1.3 V through its 1 kOhm source, so both tails surge, the collectors' common mode dips by
0.35 V and the driver's emitters and the followers follow it down. The same low ``vbp``
is what starts the loop at ss_cold, so the two corners trade against each other. Four
attempts are on record, none of them kept.

.. csv-table:: Attempts on the start-up overshoot (startup bench)
   :header: attempt, change, largest VCE at ff_hot VCTRL 0 (V), t90 at ss_cold VCTRL 1.5 (ns)

   present cells, "1.6 pF from vbp to ground", 1.672, 2.92
   1, "1.3 pF from vbp to ground", 1.50, 3.45
   2, "vcasf lifted with VCC by 0.48 pF", 1.673, 2.95
   3, "both", 1.558, 3.31
   4, "1.3 pF and 0.05 or 0.12 pF from VCC to ifloor", "1.641, 1.638", "3.32, 3.40"
   5a, "switched booster on vbp for 1.5 ns, pull-down on vnf", 1.472, 3.55
   5b, "twice the booster, pull-down from ibias, both switched off on RC pulses", 1.517, 3.42

Raising vcasf or the floor line early turns the sinks on inside the ramp, which moves
the overshoot to the sink cascodes. The fifth attempt built the start-up current that
attempts 1 to 4 pointed to: a switched booster that charges vbp in the first 1.5 ns and
a pull-down on the reference, both off in steady oscillation (0.5 pA at the tt operating
point, frequency and power unchanged at tt). It brought ff_hot down to 1.47 to 1.52 V,
but the same fast vbp takes away what starts ss_cold in time, whose t90 at VCTRL 1.5 grew
to 3.4 to 3.6 ns against the 3 ns of the startup row, and the VBE loop's xqa rose to
1.54 V at ss_cold. A second mechanism remains at the ss corners during the 100 ps ramp
itself (the slow followers at 1.47 to 1.53 V at 0.1 ns), which no bias change reaches.
These runs were made at ff_hot VCTRL 0 and ss_cold VCTRL 1.5 only, on a copy of the
project (scratch runs ``build/hi/r``), and were not kept. At the ff corners vbp settles
with about 4 ns rather than 3. The row stays open.

17. Control-path noise read across sense resistors
--------------------------------------------------

The first ctrlnoise bench for the two-path core read each tail and sink current as the
voltage across its emitter resistor in the mirror. An idle tail's resistor then counted
its own thermal noise as current (14.5 nV/rtHz for each of the four tail-A resistors at
tt with VCTRL 0), and an active device's resistor noise was scaled by the wrong divider.
The bench now holds the mirror outputs of a copy of the control path with sources at the
whole circuit's operating point and reads the current in those sources. The row is still
missed (document *Control path of Hyatune*, section 6).

18. Phase-noise bench failing its own linearity check at the slow corners
-------------------------------------------------------------------------

On the extracted core the pnoise bench stopped at ss_hot (12.0%) and ss_cold (40.3%)
against its 10% linearity limit, after 620 and 780 s. Three causes were mixed: the
12-phase ISF was interpolated linearly and lost 3 to 5% of its rms; the check kicks
followed other nodes' kicks and had drifted up to 0.18 rad off the measured phases, which
left a fixed 0.5 mrad error at the slow follower base; and that base is truly nonlinear
above about 0.05 fC, in one direction at every phase. The fix was a periodic cubic spline,
a check run right after the reference with opposite kick pairs, kicks in both directions
at fbp and bfb so that the square term cancels, 0.05 fC at bfb, and spacing chosen per node
from the settling measured in the check run. All five corners now pass, at 5.4 to 9.4%,
in 335 to 498 s (sign-off run named in the README). The limit was not changed.

19. Core tables stopped by one point at ff_hot
----------------------------------------------

The core tables on the extracted core ran 82 minutes and then stopped at ff_hot, share 0,
where the AC loop found no operating point with any of the three solver options; the
script raised the error and the other 92 finished points were not written. The table now
keeps such a point as failed (gain 0) and goes on. A rerun at ff_hot alone then failed the
AC operating point at every share, with ngspice naming the bench's own stand-in for the
bias cell, an npn13G2 diode of one emitter fed 1 mA, at 85 C. With the schematic bias cell
in its place (one for each core of the AC deck) the same point converged in about a
second, so the tables of all five corners were rerun that way (``make tables``, document
*Sizing of the Hyatune core*, section 3).

20. Core of the model fed by ideal sinks
----------------------------------------

The first model bench fed the core's tails and follower outputs from ideal current sinks
at the mirror's output currents. At tt, with the core and mirror extracted (scratch runs
``build/model_dev/tt``, against the sweep bench of the sign-off run), it ran 1.3% above the whole circuit at VCTRL 0 and
7 to 8% above it at 0.75 and 1.5 V. The mirror's collectors load the loop: an AC run of the
extracted mirror reads 8.6 fF at each follower output at 17 GHz, and 9 fF on each follower
output alone moved the core by 2 to 3.5%. The core bench now keeps the mirror and feeds its
inputs with the converter's currents. Holding vcas, vcasf and the driver's bias with ideal
sources still left it 2.5% low at VCTRL 0, so the bias cell stays in the bench too; the
core bench is the parent without its converter, and at tt it comes within 0.5% of the whole
circuit (scratch run ``build/model_dev/tt/withbias``; document *Behavioural model of
Hyatune*, section 3).

21. Stepped sweep reading frequencies that had not settled
----------------------------------------------------------

The sweep bench steps VCTRL every 2.5 ns. A single 0.15 to 0.30 V step of the whole
circuit at tt, core and mirror extracted (scratch run ``build/model_dev/settle``), showed
the frequency still rising 4 ns after the edge, so the sweep reads up to 2.2% low where the
tuning is steepest (12.41 GHz at 0.30 V in the sign-off run's sweep bench, where the osc
bench from the operating point gives 12.68 GHz, and 13.21 against 13.50 GHz at 0.45 V;
osc scratch run ``build/model_dev/osc``). The control path takes about 4 ns to
settle to 0.1% after a 0.15 V step. The monotonic row is not affected, because the lag
only delays each rise, but the sweep's frequencies are not static values. The model bench's
stepped transient of the whole circuit uses 5 ns steps and measures the last 1 ns of each;
the sweep bench was left at 2.5 ns to stay within the CI time.

22. Steering fit clipped near VCTRL 0
-------------------------------------

The model's first steering curve was a sum of two tanh terms about one half. Its fit went
slightly negative below about 0.07 V and was clipped to zero there, which put a kink into
the model's tuning gain (0.82 GHz/V up to 0.06 V, then 1.6 GHz/V) and left the largest
error of the tt and ss_hot runs at VCTRL 0 (0.75% and 1.04%, model bench on the extracted
core and mirror, scratch runs ``build/model_dev/sim_tt`` and ``sim_corners``).
The share is now a logistic whose argument is a cubic in the control voltage. It stays
within 0 and 1 without a clip, fits the tt sweep to 0.0034 of the tail against 0.0045
(sign-off run), and
the fit is refused if the share falls anywhere from -2.5 to 5 V.
