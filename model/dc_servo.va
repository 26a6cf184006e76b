// DC-offset servo

`include "constants.vams"
`include "disciplines.vams"

module dc_servo_va(senp, senn, injp, injn);
    inout senp, senn, injp, injn;
    electrical senp, senn, injp, injn;
    electrical x, q;

    parameter real R_i = 1.9e6 from (0:inf);
    parameter real C_i = 20e-12 from (0:inf);
    parameter real gain = 2.7e4 from (0:inf);
    parameter real g_s = 15e-6 from (0:inf);
    parameter real I_max = 15e-6 from (0:inf);

    real linear, square;

    analog begin
        // Miller integrator: (v_in - v_x) / R_i = C_i d(v_x + v_q)/dt with v_q = A v_x
        I(x) <+ (V(x) - V(senp, senn)) / R_i + C_i * ddt(V(x) + V(q));
        I(q) <+ (V(q) - gain * V(x)) / R_i;

        // sense current through R_i, per side
        I(senp, senn) <+ (V(senp, senn) - V(x)) / (2 * R_i);

        // Limit g_s v_q to I_max with a knee of order 8. The degenerated pair stays linear almost to
        // its limit, where a tanh would fall 15% short at two thirds of it.
        linear = g_s * V(q);
        square = (linear / I_max) * (linear / I_max);

        // Sink the correction from injp into injn, so a positive v_q lowers the output.
        I(injp, injn) <+ linear / pow(1 + square * square * square * square, 0.125);
    end
endmodule
