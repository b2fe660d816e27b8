// nostrum-rail behavioural model: the regulator linearised at one operating point
`include "constants.vams"
`include "disciplines.vams"

// Each block response is k (1 + n1 s + n2 s^2) / ((1 + s/w1)(1 + s/w2)(1 + s/w3)):
// three poles on internal nodes, and the numerator from their derivatives.
`define LOWPASS(node, input, pole) \
    I(node) <+ V(node) - (input); \
    I(node) <+ ddt(V(node)) / (2 * `M_PI * (pole));
`define SOFTPLUS(x) ((x) > 40 ? (x) : ln(1 + exp(x)))
`define CHAIN(a, b, c, input, p1, p2, p3) \
    `LOWPASS(a, input, p1) \
    `LOWPASS(b, V(a), p2) \
    `LOWPASS(c, V(b), p3)
`define RESPONSE(a, b, c, k, n1, n2, p2, p3) \
    ((k) * (V(c) + (n1) * 2 * `M_PI * (p3) * (V(b) - V(c)) \
    + (n2) * 2 * `M_PI * (p3) * (2 * `M_PI * (p2) * (V(a) - V(b)) - 2 * `M_PI * (p3) * (V(b) - V(c)))))

module ldo_model(vin, vss, vout, vref, sense);
    inout vin, vss, vout, vref, sense;
    electrical vin, vss, vout, vref, sense;
    electrical vea, gate, well;
    electrical a1, a2, a3, r1, r2, r3;
    electrical g1, g2, g3, w1, w2, w3;
    electrical ig1, ig2, ig3, iw1, iw2, iw3;

    // operating point of the block benches
    parameter real vin0 = 1.1;
    parameter real vout0 = 0.8;
    parameter real vref0 = 0.8;
    parameter real vea0 = 0.6;
    parameter real vgate0 = 0.6;
    parameter real vwell0 = 1.0;
    parameter real ipass0 = 1e-3;

    // pass device
    parameter real gm = 20e-3;
    parameter real gmb = 5e-3;
    parameter real gds = 1e-3;
    parameter real ilim = 20e-3;

    // minimum-load generator
    parameter real ilow = 140e-9;
    parameter real glow_in = 0;
    parameter real glow_out = 0;

    // amplifier: sense to vea
    parameter real a_k = 0;
    parameter real a_n1 = 0;
    parameter real a_n2 = 0;
    parameter real a_p1 = 1e9 from (0:inf);
    parameter real a_p2 = 1e9 from (0:inf);
    parameter real a_p3 = 1e9 from (0:inf);

    // amplifier: input ripple to vea, inputs held (alpha)
    parameter real r_k = 0;
    parameter real r_n1 = 0;
    parameter real r_n2 = 0;
    parameter real r_p1 = 1e9 from (0:inf);
    parameter real r_p2 = 1e9 from (0:inf);
    parameter real r_p3 = 1e9 from (0:inf);

    // buffer: vea to gate
    parameter real g_k = 0;
    parameter real g_n1 = 0;
    parameter real g_n2 = 0;
    parameter real g_p1 = 1e9 from (0:inf);
    parameter real g_p2 = 1e9 from (0:inf);
    parameter real g_p3 = 1e9 from (0:inf);

    // buffer: vea to well
    parameter real w_k = 0;
    parameter real w_n1 = 0;
    parameter real w_n2 = 0;
    parameter real w_p1 = 1e9 from (0:inf);
    parameter real w_p2 = 1e9 from (0:inf);
    parameter real w_p3 = 1e9 from (0:inf);

    // buffer: input ripple to gate, vea held (beta_g)
    parameter real bg_k = 0;
    parameter real bg_n1 = 0;
    parameter real bg_n2 = 0;
    parameter real bg_p1 = 1e9 from (0:inf);
    parameter real bg_p2 = 1e9 from (0:inf);
    parameter real bg_p3 = 1e9 from (0:inf);

    // buffer: input ripple to well, vea held (beta_w)
    parameter real bw_k = 0;
    parameter real bw_n1 = 0;
    parameter real bw_n2 = 0;
    parameter real bw_p1 = 1e9 from (0:inf);
    parameter real bw_p2 = 1e9 from (0:inf);
    parameter real bw_p3 = 1e9 from (0:inf);

    // rail clamps
    parameter real vsoft = 5e-3;
    parameter real isoft = 1e-9;

    real error, ripple, drive, swing;
    real vsg, vsw, vsd, ilinear, ipass, imlg;

    analog begin
        error = V(sense) - V(vref) - (vout0 - vref0);
        ripple = V(vin) - vin0;

        // amplifier, held off both rails
        `CHAIN(a1, a2, a3, error, a_p1, a_p2, a_p3)
        `CHAIN(r1, r2, r3, ripple, r_p1, r_p2, r_p3)
        drive = vea0 + `RESPONSE(a1, a2, a3, a_k, a_n1, a_n2, a_p2, a_p3)
            + `RESPONSE(r1, r2, r3, r_k, r_n1, r_n2, r_p2, r_p3);
        I(vea) <+ V(vea) - (drive
            - vsoft * `SOFTPLUS((drive - V(vin)) / vsoft)
            + vsoft * `SOFTPLUS(-drive / vsoft));

        // buffer
        swing = V(vea) - vea0;
        `CHAIN(g1, g2, g3, swing, g_p1, g_p2, g_p3)
        `CHAIN(ig1, ig2, ig3, ripple, bg_p1, bg_p2, bg_p3)
        I(gate) <+ V(gate) - (vgate0 + `RESPONSE(g1, g2, g3, g_k, g_n1, g_n2, g_p2, g_p3)
            + `RESPONSE(ig1, ig2, ig3, bg_k, bg_n1, bg_n2, bg_p2, bg_p3));
        `CHAIN(w1, w2, w3, swing, w_p1, w_p2, w_p3)
        `CHAIN(iw1, iw2, iw3, ripple, bw_p1, bw_p2, bw_p3)
        I(well) <+ V(well) - (vwell0 + `RESPONSE(w1, w2, w3, w_k, w_n1, w_n2, w_p2, w_p3)
            + `RESPONSE(iw1, iw2, iw3, bw_k, bw_n1, bw_n2, bw_p2, bw_p3));

        // pass device, held between off and the current limit
        vsg = V(vin) - V(gate) - (vin0 - vgate0);
        vsw = V(vin) - V(well) - (vin0 - vwell0);
        vsd = V(vin, vout) - (vin0 - vout0);
        ilinear = ipass0 + gm * vsg + gmb * vsw + gds * vsd;
        ipass = ilinear + isoft * `SOFTPLUS(-ilinear / isoft);
        ipass = ipass - 1e-3 * ilim * `SOFTPLUS((ipass - ilim) / (1e-3 * ilim));
        I(vin, vout) <+ ipass;

        // minimum-load generator
        imlg = ilow + glow_in * ripple + glow_out * (V(vout) - vout0);
        I(vout, vss) <+ imlg;
    end
endmodule
