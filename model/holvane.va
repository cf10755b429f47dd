// ----------------------------------------------------------------------------
// holvane.va  behavioural model of one Holvane readout channel
// ----------------------------------------------------------------------------
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or
// absdelay. Every parameter is taken from a block run at the corner it is
// used at (tools/modelfit.tcl, the bench `model`); the defaults are those of
// the typical corner, range 0, and serve only to compile and load it.
//
// Ports as the channel's: `in` is the strip node (the bench hangs the
// detector's capacitance and leakage on it), `out` drives the ADC input.
// The range is a parameter.
//
//   preamplifier     an inverting gain a0_pre with its dominant pole
//                    tau_pre (node p1), driving `pre` through its follower's
//                    output resistance r_pre: a finite-gain integrator on C_f
//   feedback         C_f from pre to in, and i_f(v) with v = pre - vref_fb:
//                    slope g_f at v = 0, saturating at isat_p and isat_n
//   pole-zero        ten copies: 10 C_f from pre to x, 10 i_f(v) into x; the
//                    zero of (s C_f + g_f) cancels the preamplifier's pole
//   shaper           R1 from x to the amplifier input vg (tau_d =
//                    (10 C_f + c_xw + 10 c_fx) R1),
//                    R2 parallel C2 from vg to sh (tau_i = R2 C2), and an
//                    amplifier of gain a0_sh and dominant pole tau_sh (node
//                    s1) driving sh through r_sh: its finite bandwidth
//   baseline holder  a lossy integrator: sinks g_blh/(1 + s tau_blh) of
//                    sh - vref_sh from vg (linear: the drawn holder only
//                    sinks, and has a floor)
//   buffer           out follows vout0 + a_buf d + b_buf d^2, d = sh - vref_sh,
//                    through r_buf
//   noise            series white e_w^2 and 1/f k_f/f voltage at the input
//                    gate, the feedback's parallel current noise (its copies'
//                    ten times at x), and the leakage's 2 q ileak

`include "constants.vams"
`include "disciplines.vams"

module holvane_model(in, out);
    inout in, out;
    electrical in, out;
    electrical p1, pre, x, vg, s1, sh, shf, nv;

    // range and the leakage whose shot noise the model makes
    parameter integer range = 0 from [0:3];
    parameter real ileak = 0 from [0:inf);

    // preamplifier
    parameter real a0_pre = 2e4 from (0:inf);      // open-loop gain
    parameter real tau_pre = 1e-6 from (0:inf);    // its dominant pole, 1/(2 pi f_p), s
    parameter real r_pre = 1e3 from (0:inf);       // follower's output resistance, ohm
    parameter real c_pre = 20e-15 from [0:inf);    // wire at pre (spice/holvane.spice), F; not fitted
    parameter real c_in = 0.6e-12 from [0:inf);    // own load at in, F
    parameter real vin0 = 0.55;                    // input gate level, V

    // feedback cell, one per range
    parameter real c_f = 50e-15 from (0:inf);      // feedback capacitor, F
    parameter real c_fg = 10e-15 from [0:inf);     // cell's load on pre (pair gates), F
    parameter real vref_fb = 0.9;                  // pair reference, V
    parameter real g_f0 = 1e-6 from (0:inf);       // g_f in ranges 0..3, S
    parameter real g_f1 = 2e-6 from (0:inf);
    parameter real g_f2 = 3e-6 from (0:inf);
    parameter real g_f3 = 4e-6 from (0:inf);
    parameter real isat_p0 = 160e-9 from (0:inf);  // saturation, out of in, A
    parameter real isat_p1 = 320e-9 from (0:inf);
    parameter real isat_p2 = 480e-9 from (0:inf);
    parameter real isat_p3 = 640e-9 from (0:inf);
    parameter real isat_n0 = 160e-9 from (0:inf);  // saturation, into in, A
    parameter real isat_n1 = 320e-9 from (0:inf);
    parameter real isat_n2 = 480e-9 from (0:inf);
    parameter real isat_n3 = 640e-9 from (0:inf);
    parameter real in_f0 = 1e-27 from [0:inf);     // parallel noise, A^2/Hz
    parameter real in_f1 = 2e-27 from [0:inf);
    parameter real in_f2 = 3e-27 from [0:inf);
    parameter real in_f3 = 4e-27 from [0:inf);
    parameter real ncopy = 10 from (0:inf);        // pole-zero copies

    // shaper
    parameter real r1 = 30e3 from (0:inf);         // differentiator, ohm
    parameter real r2 = 1.4e6 from (0:inf);        // integrator, ohm
    parameter real c2 = 30e-15 from (0:inf);       // integrator, F
    parameter real c_xw = 40e-15 from [0:inf);     // wire at x (spice/shaper.spice), F; not fitted
    parameter real c_fx = 20e-15 from [0:inf);     // a copy's own load on its in port (x) besides C_f, F
    parameter real c_vg = 15e-15 from [0:inf);     // wire and amplifier at vg, F
    parameter real a0_sh = 1e3 from (0:inf);       // amplifier's open-loop gain
    parameter real tau_sh = 1e-6 from (0:inf);     // its dominant pole, s
    parameter real r_sh = 1e3 from (0:inf);        // its output resistance, ohm
    parameter real vref_sh = 1.0;                  // shaper reference, V

    // baseline holder
    parameter real g_blh = -1e-4;                  // DC transadmittance, sunk from vg, S
    parameter real tau_blh = 1e-2 from [0:inf);    // its integrator's pole, s

    // buffer
    parameter real a_buf = 0.85 from (0:inf);      // gain
    parameter real b_buf = 0;                      // bow, 1/V
    parameter real vout0 = 0.8;                    // level with sh at vref_sh, V
    parameter real r_buf = 300 from (0:inf);       // output resistance, ohm

    // input noise
    parameter real e_w2 = 1e-18 from [0:inf);      // white, V^2/Hz
    parameter real k_f = 1e-12 from [0:inf);       // 1/f, V^2 at 1 Hz

    real g_f, isat_p, isat_n, in_f, v, i_f;

    // saturating transconductor: slope g at 0, limits ip above, in below
    analog function real satgm;
        input v, g, ip, in;
        real v, g, ip, in;
        begin
            if (v >= 0)
                satgm = ip * tanh(g * v / ip);
            else
                satgm = in * tanh(g * v / in);
        end
    endfunction

    analog begin
        case (range)
            0: begin g_f = g_f0; isat_p = isat_p0; isat_n = isat_n0; in_f = in_f0; end
            1: begin g_f = g_f1; isat_p = isat_p1; isat_n = isat_n1; in_f = in_f1; end
            2: begin g_f = g_f2; isat_p = isat_p2; isat_n = isat_n2; in_f = in_f2; end
            default: begin g_f = g_f3; isat_p = isat_p3; isat_n = isat_n3; in_f = in_f3; end
        endcase

        // input noise as a voltage in series with the gate
        V(nv) <+ white_noise(e_w2, "input_white") + flicker_noise(k_f, 1.0, "input_flicker");

        // preamplifier: p1 = -a0_pre (in - vin0)/(1 + s tau_pre), about
        // vref_fb, into pre through r_pre; pre carries the pair gates
        I(p1) <+ V(p1) + a0_pre * (V(in) + V(nv) - vin0) + tau_pre * ddt(V(p1));
        I(pre) <+ (V(pre) - vref_fb - V(p1)) / r_pre
                  + (c_pre + (ncopy + 1) * c_fg) * ddt(V(pre));
        I(in) <+ c_in * ddt(V(in));

        // feedback: C_f, and the transconductor driving current into in
        v = V(pre) - vref_fb;
        i_f = satgm(v, g_f, isat_p, isat_n);
        I(pre, in) <+ c_f * ddt(V(pre, in));
        I(in) <+ -i_f;
        I(in) <+ white_noise(in_f, "feedback") + white_noise(2 * `P_Q * ileak, "leakage");

        // pole-zero copies into x
        I(pre, x) <+ ncopy * c_f * ddt(V(pre, x));
        I(x) <+ -ncopy * i_f + white_noise(ncopy * in_f, "copies");
        I(x) <+ (c_xw + ncopy * c_fx) * ddt(V(x));

        // CR-RC shaper
        I(x, vg) <+ V(x, vg) / r1;
        I(sh, vg) <+ V(sh, vg) / r2 + c2 * ddt(V(sh, vg));
        I(vg) <+ c_vg * ddt(V(vg));
        I(s1) <+ V(s1) + a0_sh * (V(vg) - vref_sh) + tau_sh * ddt(V(s1));
        I(sh) <+ (V(sh) - vref_sh - V(s1)) / r_sh;

        // baseline holder: shf = (sh - vref_sh)/(1 + s tau_blh)
        I(shf) <+ V(shf) - (V(sh) - vref_sh) + tau_blh * ddt(V(shf));
        I(vg) <+ g_blh * V(shf);

        // buffer
        v = V(sh) - vref_sh;
        I(out) <+ (V(out) - vout0 - a_buf * v - b_buf * v * v) / r_buf;
    end
endmodule
