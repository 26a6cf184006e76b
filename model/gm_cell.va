// Degenerated transconductor

`include "constants.vams"
`include "disciplines.vams"

module gm_cell_va(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    electrical x;

    parameter real I_T = 84e-6 from (0:inf);
    parameter real R_E = 3390 from [0:inf);
    parameter real r_out = 5e6 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real noise_input = 13.8e-9 from [0:inf);
    parameter real flicker_corner = 1e3 from [0:inf);
    parameter real noise_current = 0 from [0:inf);
    parameter real current_corner = 0 from [0:inf);

    real i, g;

    analog begin
        // pair current from the base-emitter voltage v_x
        i = 0.5 * I_T * tanh(V(x) / (2 * $vt));

        // Solve v_in = v_x + 2 R_E i at node x. The residual is scaled by G, so it reads in amperes.
        g = 1 / (2 * R_E + 4 * $vt / I_T);
        I(x) <+ g * (V(x) + 2 * R_E * i - V(inp, inn));

        // sides carry I_T/2 + i and I_T/2 - i against loads of I_T/2, so +i flows into outp
        I(outn, outp) <+ i;

        // output resistance and capacitance per side
        I(outp, ref) <+ V(outp, ref) / r_out + c_out * ddt(V(outp, ref));
        I(outn, ref) <+ V(outn, ref) / r_out + c_out * ddt(V(outn, ref));

        // input capacitance per side
        I(inp, ref) <+ c_in * ddt(V(inp, ref));
        I(inn, ref) <+ c_in * ddt(V(inn, ref));

        // input-referred noise carried to the output by G
        I(outn, outp) <+ white_noise(pow(g * noise_input, 2), "white");
        I(outn, outp) <+ flicker_noise(pow(g * noise_input, 2) * flicker_corner, 1, "flicker");

        // input current noise, mostly base current, between the bases
        I(inn, inp) <+ white_noise(pow(noise_current, 2), "base");
        I(inn, inp) <+ flicker_noise(pow(noise_current, 2) * current_corner, 1, "base_flicker");
    end
endmodule
