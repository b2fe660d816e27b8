// Stand-in regulator with the model's ports, for the comparison decks' tests
`include "constants.vams"
`include "disciplines.vams"

module ldo_model(vin, vss, vout, vref);
    inout vin, vss, vout, vref;
    electrical vin, vss, vout, vref;
    electrical ea, drive;

    // amplifier
    parameter real i_ota = 5e-6 from (0:inf);
    parameter real v_ota = 0.05 from (0:inf);
    parameter real r_ea = 1e6 from (0:inf);
    parameter real c_ea = 10e-15 from (0:inf);

    // pass device
    parameter real ilim = 20e-3 from (0:inf);
    parameter real v_drive = 0.1 from (0:inf);
    parameter real tau_drive = 20e-9 from (0:inf);
    parameter real v_sat = 0.05 from (0:inf);
    parameter real lambda = 0.2 from [0:inf);

    // quiescent current and output sink
    parameter real iq = 0.7e-6 from [0:inf);
    parameter real ilow = 0.1e-6 from [0:inf);
    parameter real v_on = 0.3 from (0:inf);

    real headroom, enable, pass;

    analog begin
        headroom = V(vin, vout);
        enable = 0.5 * (1 + tanh((V(vin, vss) - 2 * v_on) / (0.1 * v_on)));

        // transconductance amplifier into a resistor and capacitor
        I(vss, ea) <+ i_ota * tanh(V(vref, vout) / v_ota) * enable;
        I(ea, vss) <+ V(ea, vss) / r_ea + c_ea * ddt(V(ea, vss));

        // gate delay of the pass device
        I(drive, vss) <+ V(drive, vss) - V(ea, vss) + tau_drive * ddt(V(drive, vss));

        // pass current with its limit, falling to zero without headroom
        pass = ilim * 0.5 * (1 + tanh(V(drive, vss) / v_drive));
        I(vin, vout) <+ pass * tanh(headroom / v_sat) * (1 + lambda * max(headroom, 0));

        I(vin, vss) <+ iq * enable;
        I(vout, vss) <+ ilow * tanh(V(vout, vss) / v_sat);
    end
endmodule
