// Small-signal HBT stage about its bias, with quadratic and cubic terms and its noise, fitted by rfmeasure.model_fit
`include "disciplines.vams"
`include "constants.vams"

module hbt_stage(c, b, e, s);
    inout c, b, e, s;
    electrical c, b, e, s;
    electrical bi, lag, cs;

    // base
    parameter real rb = 10 from (0:inf);               // Ohm
    parameter real gpi = 1e-4 from [0:inf);            // S
    parameter real cpi = 40e-15 from [0:inf);          // F

    // base-collector, inside and outside rb
    parameter real cbci = 10e-15 from [0:inf);         // F
    parameter real cbcx = 5e-15 from [0:inf);          // F

    // transfer
    parameter real gm = 0.07 from [0:inf);             // S
    parameter real tau = 0.2e-12 from [0:inf);         // s
    parameter real g2 = 0 from (-inf:inf);             // A/V^2
    parameter real g3 = 0 from (-inf:inf);             // A/V^3

    // output
    parameter real go = 1e-5 from [0:inf);             // S
    parameter real ccs = 5e-15 from [0:inf);           // F
    parameter real rsub = 50 from (0:inf);             // Ohm

    // DC currents, for shot noise only
    parameter real ic = 1e-3 from [0:inf);             // A
    parameter real ib = 1e-5 from [0:inf);             // A

    real vbe, vd;

    analog begin
        vbe = V(bi, e);

        I(b, bi) <+ V(b, bi) / rb;
        I(bi, e) <+ gpi * vbe + ddt(cpi * vbe);
        I(bi, c) <+ ddt(cbci * V(bi, c));
        I(b, c) <+ ddt(cbcx * V(b, c));

        // The transit delay is a first-order lag on a 1 S node, since OpenVAF gets absdelay
        // wrong. Its phase is within 1 degree of exp(-j w tau) up to 120 GHz for tau under 0.5 ps.
        I(lag) <+ V(lag) - vbe + ddt(tau * V(lag));
        vd = V(lag);

        I(c, e) <+ gm * vd + g2 * vd * vd - g3 * vd * vd * vd + go * V(c, e);
        I(c, cs) <+ ddt(ccs * V(c, cs));
        I(cs, s) <+ V(cs, s) / rsub;

        // noise
        I(c, e) <+ white_noise(2 * `P_Q * ic, "collector");
        I(bi, e) <+ white_noise(2 * `P_Q * ib, "base");
        I(b, bi) <+ white_noise(4 * `P_K * $temperature / rb, "rb");
        I(cs, s) <+ white_noise(4 * `P_K * $temperature / rsub, "rsub");
    end
endmodule
