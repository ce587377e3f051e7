// ------------------------------------------------------------------------
// hyatune.va
// Behavioural model of the Hyatune VCO
// ------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module hyatune(VCC, GND, VCTRL, IBIAS, OUTP, OUTN);

inout      VCC, GND, VCTRL, IBIAS, OUTP, OUTN;
electrical VCC, GND, VCTRL, IBIAS, OUTP, OUTN;
electrical control, deviation, phase;

// ------------------------------------------------------------------ parameters
// Every parameter is an instance parameter, because ngspice refuses model
// parameters on an OSDI instance line, where the benches set them.

// steering
(* type="instance" *) parameter real s_v     = 0.748;                  // control DC sweep
(* type="instance" *) parameter real s_w     = 0.220     from (0:inf); // control DC sweep
(* type="instance" *) parameter real s_a2    = -0.053;                 // control DC sweep
(* type="instance" *) parameter real s_a3    = 0.047;                  // control DC sweep

// follower current
(* type="instance" *) parameter real f_i0    = 0.636e-3;               // control DC sweep
(* type="instance" *) parameter real f_i1    = 0.551e-3;               // control DC sweep
(* type="instance" *) parameter real f_i2    = 2.41e-3;                // control DC sweep
(* type="instance" *) parameter real f_vk    = 0.967;                  // control DC sweep
(* type="instance" *) parameter real f_w     = 0.091;                  // control DC sweep
(* type="instance" *) parameter real f_iref  = 0.636e-3;               // fitted follower current at 0 V

// core frequency
(* type="instance" *) parameter real c_0     = 12.0e9;                 // core transients with bench currents
(* type="instance" *) parameter real c_1     = 5.7e9;                  // core transients with bench currents
(* type="instance" *) parameter real c_2     = 4.5e9;                  // core transients with bench currents
(* type="instance" *) parameter real c_3     = -1.4e9;                 // core transients with bench currents
(* type="instance" *) parameter real c_f     = 1.46e12;                // core transients with bench currents

// outputs
(* type="instance" *) parameter real r_term  = 50        from (0:inf); // driver back termination, design value
(* type="instance" *) parameter real c_out   = 15e-15    from [0:inf); // driver output, not fitted
(* type="instance" *) parameter real o_d0    = 5.2e-3;                 // driver in the core transients
(* type="instance" *) parameter real o_d1    = 0;                      // driver in the core transients
(* type="instance" *) parameter real o_a0    = 4.5e-3;                 // driver in the core transients
(* type="instance" *) parameter real o_a1    = 0;                      // driver in the core transients
(* type="instance" *) parameter real o_a2    = 0;                      // driver in the core transients

// ports and supply
(* type="instance" *) parameter real c_ctrl  = 0.6e-12   from [0:inf); // control port, ac at 10 MHz
(* type="instance" *) parameter real r_ibias = 9e3       from (0:inf); // control port, op
(* type="instance" *) parameter real p_0     = 18e-3;                  // core transients and control DC sweep
(* type="instance" *) parameter real p_1     = 1e-3;                   // core transients and control DC sweep

// noise
(* type="instance" *) parameter real vn_ctrl = 10e-9     from [0:inf); // control .noise
(* type="instance" *) parameter real sf_core = 6.8e4     from [0:inf); // pnoise bench, tt: core, tail white, driver

// ------------------------------------------------------------------ constants
localparam real f_floor = 1e9;        // Hz
localparam real c_phase = 1e-13;      // F per cycle, 2.4 mA at 24 GHz
localparam real g_hold  = 1;          // S

real v_eff, x, share, knee, i_follower, freq, hold, carrier, i_dc, i_ac;

analog begin

    // control noise
    I(control, GND)   <+ V(control, GND) - V(VCTRL, GND);
    I(control, GND)   <+ white_noise(vn_ctrl * vn_ctrl, "control");
    v_eff = V(control, GND);

    // steering, a logistic written with tanh so that it never overflows
    x     = (v_eff - s_v) / s_w;
    share = 0.5 * (1 + tanh(0.5 * (x + s_a2 * x * x + s_a3 * x * x * x)));

    // follower current
    // ln(1 + exp(x)) is split so that exp never overflows far from the knee.
    knee       = (v_eff - f_vk) / f_w;
    i_follower = f_i0 + f_i1 * v_eff + f_i2 * f_w * (max(knee, 0.0) + ln(1 + exp(-abs(knee))));

    // core frequency, deviation node 1 V per Hz
    I(deviation, GND) <+ V(deviation, GND);
    I(deviation, GND) <+ white_noise(sf_core, "core");
    freq = c_0 + c_1 * share + c_2 * share * share + c_3 * share * share * share
         + c_f * (i_follower - f_iref);
    freq = max(freq, f_floor) + V(deviation, GND);

    // phase, 1 V per cycle
    // The node is held at 0 by g_hold with no drive at every operating point, because
    // ddt leaves it open there. ngspice flags the transient's operating point as tran,
    // not static, so $abstime is tested as well.
    hold = (analysis("static") || $abstime == 0) ? 1 : 0;
    I(phase, GND)     <+ ddt(c_phase * V(phase, GND));
    I(phase, GND)     <+ hold * g_hold * V(phase, GND) - (1 - hold) * c_phase * freq;

    // outputs
    carrier = cos(2 * `M_PI * V(phase, GND));
    i_dc    = o_d0 + o_d1 * v_eff;
    i_ac    = o_a0 + o_a1 * v_eff + o_a2 * v_eff * v_eff;
    I(VCC, OUTP)      <+ V(VCC, OUTP) / r_term;
    I(VCC, OUTN)      <+ V(VCC, OUTN) / r_term;
    I(OUTP, GND)      <+ ddt(c_out * V(OUTP, GND)) + i_dc - i_ac * carrier;
    I(OUTN, GND)      <+ ddt(c_out * V(OUTN, GND)) + i_dc + i_ac * carrier;

    // control and bias inputs
    I(VCTRL, GND)     <+ ddt(c_ctrl * V(VCTRL, GND));
    I(IBIAS, GND)     <+ V(IBIAS, GND) / r_ibias;

    // supply
    I(VCC, GND)       <+ p_0 + p_1 * v_eff;

end

endmodule
