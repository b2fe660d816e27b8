// pass device equation on its own, for the test against pass_fit.evaluate
`include "disciplines.vams"

module pass_test(s, d, g, w);
    inout s, d, g, w;
    electrical s, d, g, w;

    parameter real kp = 0.3;
    parameter real vt0 = 0.45;
    parameter real n0 = 1.5;
    parameter real gamma = 0.3;
    parameter real phi = 0.9;
    parameter real theta = 0.5;
    parameter real ec = 0.9;
    parameter real knee = 1.7;
    parameter real lam = 1.0;
    parameter real vclm = 0.25;
    parameter real sigma = 0.02;
    parameter real ipnp = 1e-16;

    real vsg, vsd, vsb, ipass;

    analog begin
        vsg = V(s, g);
        vsd = V(s, d);
        vsb = V(s, w);
`include "pass.vams"
        I(s, d) <+ ipass;
    end
endmodule
