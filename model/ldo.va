// nostrum-rail behavioural model: the regulator over its whole range of load, input and temperature
`include "constants.vams"
`include "disciplines.vams"

// A response k (1 + n1 s + n2 s^2) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)) is a chain of
// three poles on internal nodes, with the numerator from the chain's derivatives.
`define LOWPASS(node, input, pole) \
    I(node, vss) <+ V(node, vss) - (input); \
    I(node, vss) <+ ddt(V(node, vss)) / (2 * `M_PI * (pole));
`define CHAIN(a, b, c, input, p1, p2, p3) \
    `LOWPASS(a, input, p1) \
    `LOWPASS(b, V(a, vss), p2) \
    `LOWPASS(c, V(b, vss), p3)
`define RESPONSE(a, b, c, k, n1, n2, p2, p3) \
    ((k) * (V(c, vss) + (n1) * 2 * `M_PI * (p3) * (V(b, vss) - V(c, vss)) \
    + (n2) * 2 * `M_PI * (p3) * (2 * `M_PI * (p2) * (V(a, vss) - V(b, vss)) - 2 * `M_PI * (p3) * (V(b, vss) - V(c, vss)))))

// shares of neighbouring points along the load index
`define FIRST(x, mid, right) (((x) <= (mid)) ? 1.0 : max(0.0, ((right) - (x)) / ((right) - (mid))))
`define LAST(x, left, mid) (((x) >= (mid)) ? 1.0 : max(0.0, ((x) - (left)) / ((mid) - (left))))
`define HAT(x, left, mid, right) max(0.0, min(((x) - (left)) / ((mid) - (left)), ((right) - (x)) / ((right) - (mid))))

`define TRACK(node, input, width) \
    I(node, vss) <+ (V(node, vss) - (input)) * (1 + pow((V(node, vss) - (input)) / (width), 2)); \
    I(node, vss) <+ ddt(V(node, vss)) / (2 * `M_PI * index_pole);

`define SOFTPLUS(x) ((x) > 40 ? (x) : ln(1 + exp(x)))
// a correction that holds for small signals and stays within width times its gain for large ones
`define SMALL(x) (small_width * tanh((x) / small_width))
`define CLAMP(x, low, high) min(max((x), (low)), (high))
`define MODULATION(vds) (1 + lam * vclm * ln(1 + (sqrt((vds) * (vds) + 1e-4) - 0.01) / vclm))

module ldo_model(vin, vss, vout, vref);
    inout vin, vss, vout, vref;
    electrical vin, vss, vout, vref;
    electrical source, drain, index, level, held_sg, held_sd, held_sb, ea, woke;

    `include "tables/parameters.vams"

    // The shares follow the load and the input through filters that are slow for
    // small signals and fast for large ones: a share that moved with the signal
    // would add a path of its own to every response.
    parameter real index_pole = 10 from (0:inf);
    parameter real index_width = 0.1 from (0:inf);
    parameter real level_width = 0.01 from (0:inf);
    // rail rounding, the bias's start and the amplifier's slew
    parameter real vsoft = 5e-3 from (0:inf);
    parameter real wake_input = 0.7;
    parameter real start_width = 0.03 from (0:inf);
    parameter real junction = 1e-15 from [0:inf);
    parameter real small_width = 0.01 from (0:inf);
    parameter real slew_cap = 1e-12 from (0:inf);
    parameter real slew_pole = 300e6 from (0:inf);

    real celsius, cold, room, hot, lower, middle, upper, level_clamped, at_low, at_nominal, at_high;
    real supply, error, load, term, drive, vea, gate, well, iq, awake, rate;
    real vsg, vsd, vsb, ipass, ilim, imlg;
    real kp, vt0, n0, gamma, phi, theta, ec, knee, lam, vclm, sigma, ipnp;

    // a curve through six points, each with its slope, straight beyond the ends
    analog function real cubic;
        input x, x0, x1, y0, y1, s0, s1;
        real x, x0, x1, y0, y1, s0, s1, width, t;
        begin
            width = x1 - x0;
            t = (x - x0) / width;
            cubic = (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * width * s0
                + (3 * t * t - 2 * t * t * t) * y1 + (t * t * t - t * t) * width * s1;
        end
    endfunction

    analog function real curve;
        input x, x0, x1, x2, x3, x4, x5, y0, y1, y2, y3, y4, y5, s0, s1, s2, s3, s4, s5;
        real x, x0, x1, x2, x3, x4, x5, y0, y1, y2, y3, y4, y5, s0, s1, s2, s3, s4, s5;
        begin
            if (x <= x0)
                curve = y0 + s0 * (x - x0);
            else if (x <= x1)
                curve = cubic(x, x0, x1, y0, y1, s0, s1);
            else if (x <= x2)
                curve = cubic(x, x1, x2, y1, y2, s1, s2);
            else if (x <= x3)
                curve = cubic(x, x2, x3, y2, y3, s2, s3);
            else if (x <= x4)
                curve = cubic(x, x3, x4, y3, y4, s3, s4);
            else if (x <= x5)
                curve = cubic(x, x4, x5, y4, y5, s4, s5);
            else
                curve = y5 + s5 * (x - x5);
        end
    endfunction

    analog begin
        // temperature: straight lines between the fits at -20, 27 and 85 C
        celsius = `CLAMP($temperature - `P_CELSIUS0, -20.0, 85.0);
        cold = (celsius < 27) ? (27 - celsius) / 47 : 0;
        hot = (celsius > 27) ? (celsius - 27) / 58 : 0;
        room = 1 - cold - hot;

        // input: straight lines between the fits at 1.0, 1.1 and 1.32 V
        supply = V(vin, vss);
        lower = `CLAMP((1.1 - V(level, vss)) / 0.1, 0.0, 1.0);
        upper = `CLAMP((V(level, vss) - 1.1) / 0.22, 0.0, 1.0);
        middle = 1 - lower - upper;
        // The static curves take smooth weights, so that their slope in the input is
        // the DC coupling from VIN; the fitted points' dynamics take the straight ones.
        level_clamped = `CLAMP(V(level, vss), 1.0, 1.32);
        at_low = (level_clamped - 1.1) * (level_clamped - 1.32) / ((1.0 - 1.1) * (1.0 - 1.32));
        at_nominal = (level_clamped - 1.0) * (level_clamped - 1.32) / ((1.1 - 1.0) * (1.1 - 1.32));
        at_high = (level_clamped - 1.0) * (level_clamped - 1.1) / ((1.32 - 1.0) * (1.32 - 1.1));
        // the bias wakes above wake_input, behind a lag that its own ramp shows
        I(woke, vss) <+ V(woke, vss) - 1 / (1 + exp(-(supply - wake_input) / start_width));
        I(woke, vss) <+ (wake_delay_c * cold + wake_delay_r * room + wake_delay_h * hot) * ddt(V(woke, vss));
        awake = V(woke, vss);

        // reference pin: filter and open-reference sink, as drawn
        I(vref, vss) <+ cref * ddt(V(vref, vss));
        I(vref, vss) <+ (isink_c * cold + isink_r * room + isink_h * hot) * tanh(V(vref, vss) / 0.05);
        error = V(vout, vss) - V(vref, vss);

        // each fitted point's share, from the load index and the input
        load = V(index, vss);
        `include "tables/weights.vams"

        // amplifier: local lines through each point, and their dynamics
        drive = 0;
        iq = 0;
        `include "tables/amplifier.vams"
        vea = supply - vsoft * `SOFTPLUS((supply - vsoft * `SOFTPLUS(drive / vsoft)) / vsoft);

        // Until the bias is up the amplifier's loads hold its output at VIN, and then
        // it slews at the rate of its zero-load bias, scaled by the load-tracking bias.
        // An operating point takes the output where it settles, which keeps the slew's
        // steep tanh out of the solver's start.
        vea = awake * vea + (1 - awake) * supply;
        rate = (swing_rate_c * cold + swing_rate_r * room + swing_rate_h * hot)
            * max(iq, 0.0) / (iq_p0_c * cold + iq_p0_r * room + iq_p0_h * hot);
        I(ea, vss) <+ slew_cap * ddt(V(ea, vss));
        if (analysis("static"))
            I(ea, vss) <+ 2 * `M_PI * slew_pole * slew_cap * (V(ea, vss) - vea);
        else
            I(ea, vss) <+ rate * slew_cap * tanh(2 * `M_PI * slew_pole * (V(ea, vss) - vea) / rate);
        vea = V(ea, vss);

        // buffer: gate and well after the amplifier
        gate = 0;
        well = 0;
        `include "tables/buffer.vams"
        gate = supply - vsoft * `SOFTPLUS((supply - vsoft * `SOFTPLUS(gate / vsoft)) / vsoft);
        well = supply - 0.4 + vsoft * `SOFTPLUS((well - supply + 0.4) / vsoft);
        well = supply - vsoft * `SOFTPLUS((supply - well) / vsoft);

        // pass device between its pins' wiring
        kp = kp_c * cold + kp_r * room + kp_h * hot;
        vt0 = vt0_c * cold + vt0_r * room + vt0_h * hot;
        n0 = n0_c * cold + n0_r * room + n0_h * hot;
        gamma = gamma_c * cold + gamma_r * room + gamma_h * hot;
        phi = phi_c * cold + phi_r * room + phi_h * hot;
        theta = theta_c * cold + theta_r * room + theta_h * hot;
        ec = ec_c * cold + ec_r * room + ec_h * hot;
        knee = knee_c * cold + knee_r * room + knee_h * hot;
        lam = lam_c * cold + lam_r * room + lam_h * hot;
        vclm = vclm_c * cold + vclm_r * room + vclm_h * hot;
        sigma = sigma_c * cold + sigma_r * room + sigma_h * hot;
        ipnp = ipnp_c * cold + ipnp_r * room + ipnp_h * hot;
        vsg = V(source, vss) - gate;
        vsd = V(source, drain);
        vsb = V(source, vss) - well;
        `include "pass.vams"
        `TRACK(held_sg, vsg, small_width)
        `TRACK(held_sd, vsd, small_width)
        `TRACK(held_sb, vsb, small_width)
        `include "tables/device.vams"

        // current limit, between the fits at 1.0 and 1.32 V
        ilim = (ilim_lo_c * cold + ilim_lo_r * room + ilim_lo_h * hot)
            + ((ilim_hi_c - ilim_lo_c) * cold + (ilim_hi_r - ilim_lo_r) * room + (ilim_hi_h - ilim_lo_h) * hot)
            * `CLAMP((supply - 1.0) / 0.32, 0.0, 1.0);
        // The limit trips on a replica, so the pass device's channel-length
        // modulation moves its current with VOUT: the fits are at a short.
        ilim = ilim * `MODULATION(vsd) / `MODULATION(V(source, vss));
        ipass = ipass - 1e-3 * ilim * `SOFTPLUS((ipass - ilim) / (1e-3 * ilim));
        I(vin, source) <+ V(vin, source) / max(rin, 1e-6);
        I(source, drain) <+ ipass;
        I(drain, vout) <+ V(drain, vout) / max(rout, 1e-6);

        // load index and input level
        `TRACK(index, ln(`SOFTPLUS(ipass / 1e-9) * 1e-9 + 1e-12), index_width)
        `TRACK(level, supply, level_width)

        // minimum-load generator and quiescent current
        imlg = (ilow_c * cold + ilow_r * room + ilow_h * hot)
            + (glow_in_c * cold + glow_in_r * room + glow_in_h * hot) * (supply - 1.1)
            + (glow_out_c * cold + glow_out_r * room + glow_out_h * hot) * error;
        I(vout, vss) <+ awake * max(imlg, 0.0) * tanh(V(vout, vss) / 0.05);
        I(vin, vss) <+ awake * max(iq, 0.0);

        // drain junctions on VOUT: the pass device's into its well, the generator's into the substrate
        I(vout, vin) <+ junction * (limexp(V(vout, vin) / $vt) - 1);
        I(vss, vout) <+ junction * (limexp(V(vss, vout) / $vt) - 1);
    end
endmodule
