Behavioural model of Hyatune
============================

1. Design
---------

``model/hyatune.va`` is a Verilog-A model of the whole oscillator with the ports of
``hyatune`` (VCC, GND, VCTRL, IBIAS, OUTP, OUTN). It is written for a PLL deck in
ngspice, where the transistor circuit would take minutes for each nanosecond of lock.
OpenVAF compiles it to an OSDI library. The model follows the architecture's path from
the control voltage to the frequency:

- the converter's steering gives pair A's share of the tail, a logistic whose argument
  is a cubic in x = (V - s_v)/s_w: s = 1/(1 + exp(-(x + s_a2 x^2 + s_a3 x^3)));
- the converter's span gives each follower's current,
  i_f = f_i0 + f_i1 V + f_i2 f_w ln(1 + exp((V - f_vk)/f_w));
- the core's frequency along that path is
  f = c_0 + c_1 s + c_2 s^2 + c_3 s^3 + c_f (i_f - f_iref);
- the phase, in cycles, is integrated with ddt on an internal node, and each output is
  the driver's Norton stage, a back termination r_term from VCC with c_out to ground and
  a current i_dc -/+ i_ac cos(2 pi phase) into it.

The control input is a capacitance c_ctrl, IBIAS a resistance r_ibias, and the supply
current p_0 + p_1 V besides the outputs' own. Two white-noise sources feed the .noise
analysis: vn_ctrl in series with the control input, and sf_core on the frequency. ngspice
runs no device noise in a transient, so in a transient run the model is noiseless.

The phase node is held at zero by 1 S at every operating point, because ddt leaves it
open there, and integrates the frequency from t = 0 on. ngspice flags the transient's
own operating point as a transient analysis, so the hold tests ``$abstime`` as well as
``analysis("static")``. The model uses none of cross, timer, transition, idtmod or
absdelay, which OpenVAF compiles and then evaluates wrongly, and no parameter arrays,
which stop OpenVAF.

2. Parameters and their sources
-------------------------------

Every parameter is an instance parameter. The defaults in the file are near the tt fit;
the ``model`` bench fits them at each corner and writes the instance line into
``parameters.txt`` of its run folder. The one exception is sf_core. The core's noise
needs the impulse-sensitivity estimate of the pnoise bench (335 to 498 s a corner), which
would take the model bench past 10 minutes, so the pnoise bench of the same sign-off run
prints it at each corner from its own contributions. It leaves out the converter and the
bias lines at 1 MHz, which vn_ctrl carries, and the 1 kOhm control source, which a PLL
deck has of its own.

.. csv-table:: Model parameters
   :header: parameters, meaning, source

   "s_v, s_w, s_a2, s_a3", "pair A's share of the tail against VCTRL", "control DC sweep, least squares, checked to rise from -2.5 to 5 V"
   "f_i0, f_i1, f_i2, f_vk, f_w", "each follower's current against VCTRL (A)", "control DC sweep, least squares"
   "c_0 to c_3, c_f, f_iref", "core frequency along the path (Hz, Hz/A)", "core transient at nine control levels, least squares on the fitted share and follower current"
   "o_d0, o_d1, o_a0, o_a1, o_a2", "driver's mean and fundamental output current (A)", "outputs of the same core transient, read across 50 Ohm in parallel with r_term"
   "p_0, p_1", "supply current less the outputs (A)", "core transient and control DC sweep"
   "c_ctrl", "VCTRL input capacitance at 0.75 V (F)", "AC of the control path at 10 MHz"
   "r_ibias", "IBIAS input resistance (Ohm)", "operating point of the control path"
   "vn_ctrl", "control-path noise at 1 MHz referred to VCTRL (V/rtHz)", ".noise of the control path, weighted by the model's own frequency sensitivities, at the control voltage of 17 GHz"
   "r_term", "back termination (Ohm)", "design value of the driver, 50 Ohm"
   "c_out", "output capacitance (F)", "not fitted, 15 fF default"
   "sf_core", "white frequency noise of the core (Hz^2/Hz)", "pnoise bench at the same corner: its core, tail-white and driver contributions at 1 MHz, printed as model_sf_core_hz2 = 2 (1 MHz)^2 10^(L/10)"

3. Model bench
--------------

The ``model`` bench (``benches/model.py``, a command bench of ``signoff/hyatune.toml``)
runs at each corner and shares nothing with the other benches. It simulates the blocks
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core and the mirror are the
extracted ones.

1. A DC sweep of converter, bias and mirror from 0 to 1.5 V in 25 mV, with the mirror's six
   outputs held at the core's operating voltages and its four inputs split from the
   converter and the bias, gives both tails, the four follower currents, the converter's
   output currents and its supply current.
2. The parent without its converter (bias, mirror, core, driver, bypass and wire loads) is
   fed with the converter's three output currents from step 1 at nine control levels,
   0 to 1.5 V, in one stepped transient (4 ns, then 2.5 ns a level, the last 1 ns
   measured). It gives the core's frequency along the path, the driver's output currents
   and the supply current. Its operating point gives the hold voltages of step 1, which is
   run once on a guess and again on these.
3. The fits of section 2, each with its own tolerance: 0.02 of the tail for the share and
   2% of the top for the follower current.
4. The compiled model is stepped from 0 to 1.5 V in 10 mV, 0.6 ns a level, VCTRL driven
   directly. Its frequencies at both ends and its tuning gain at 17 GHz are the model's
   own figures.
5. The whole transistor circuit is stepped through the sweep bench's eleven levels, 0 to
   1.5 V in 0.15 V through 1 kOhm, 5 ns a level (2.5 ns for the first), the last 1 ns of
   each measured. ``error_pct`` is the largest difference between the model and these
   eleven frequencies.

The bench prints each level's two frequencies, the fit residuals, ``model_fmin_ghz``,
``model_fmax_ghz``, ``model_kvco_ghz_per_v``, ``model_v17_v``, ``model_vn_ctrl_nv``,
``error_pct`` and its own CPU time. The core bench started with ideal sinks in place of
the mirror and ran up to 8% fast, and the transistor sweep with the sweep bench's 2.5 ns
levels read up to 2.2% low; both are in document *Design failures*, sections 20 and 21.

4. Results
----------

The model bench's figures and the fitted parameters at each corner are in the tables
below, generated from the sign-off run named in the README (``make plots``), in which the
core and the mirror are extracted.

.. include:: model_figures.rst

At every corner the model stays within the row's 3% of the transistor circuit, 0.66 to
0.98% at worst. The largest difference is at VCTRL 0 at four corners, where the model runs
0.66 to 0.85% below the whole circuit (at tt the core bench fed by the converter's currents
runs 0.5% below it there, scratch run ``build/model_dev/tt/withbias``), and at 0.45 V at ff_cold, where the steering bends fastest. The
tail-ratio fault moves the model's figures as recorded in document *Crossed corners and
long records*, section 6.
