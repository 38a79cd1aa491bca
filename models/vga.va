// Behavioural model of the VGA: gain law, three poles, offset loop and output compression

`include "disciplines.vams"
`include "constants.vams"

module vga(inp, inn, outp, outn, vctrl, vcmo);
    inout inp, inn, outp, outn, vctrl, vcmo;
    electrical inp, inn, outp, outn, vctrl, vcmo;
    electrical vc, p1, p2, p3;

    // gain law: chain gain where N = D, centre and V_X
    parameter real gc_db = 19.5;
    parameter real vcen = 0.6;
    parameter real vx = 0.988 from (0:inf);
    parameter real vtop = 1.0;

    // three equal stage poles
    parameter real fp = 45e6 from (0:inf);

    // offset loop: OTA, integrating capacitor, auxiliary pairs (correction referred to the input at vtop)
    parameter real gm_ota = 20e-9 from (0:inf);
    parameter real iota = 1.3e-9 from (0:inf);
    parameter real gout = 0.2e-9 from [0:inf);
    parameter real room = 0.2 from (0:inf);
    parameter real cint = 18e-12 from (0:inf);
    parameter real rng = 0.025 from (0:inf);
    parameter real vlin = 0.3 from (0:inf);

    // output compression
    parameter real vsat = 1.0 from (0:inf);

    real x, x_top, gain, gain_top, stage, stage_top, correction, u, tau, vo;

    analog begin
        // three stages of N / D
        x = (V(vctrl) - vcen) / vx;
        gain = pow(10, gc_db / 20) * pow((1 + x + x * x / 2) / (1 - x + x * x / 2), 3);
        x_top = (vtop - vcen) / vx;
        gain_top = pow(10, gc_db / 20) * pow((1 + x_top + x_top * x_top / 2) / (1 - x_top + x_top * x_top / 2), 3);

        // every stage's auxiliary pair corrects at its output: (A^2 + A + 1) / A^3 at the input
        stage = pow(gain, 1.0 / 3.0);
        stage_top = pow(gain_top, 1.0 / 3.0);
        correction = rng * (stage * stage + stage + 1) / pow(stage, 3)
                     / ((stage_top * stage_top + stage_top + 1) / pow(stage_top, 3)) * tanh(V(vc) / vlin);
        u = gain * (V(inp, inn) - correction);

        tau = 1 / (`M_TWO_PI * fp);
        I(p1) <+ V(p1) - u + ddt(tau * V(p1));
        I(p2) <+ V(p2) - V(p1) + ddt(tau * V(p2));
        I(p3) <+ V(p3) - V(p2) + ddt(tau * V(p3));

        vo = vsat * tanh(V(p3) / vsat);

        // integrator on vc - vcref: the OTA's current saturates at iota, and its output stage runs out of
        // room at +-room, drawn as a clamp with a 10 mV knee
        I(vc) <+ ddt(cint * V(vc)) + gout * V(vc) - iota * tanh(gm_ota * vo / iota);
        I(vc) <+ iota * (limexp((V(vc) - room) / 0.01) - limexp((-room - V(vc)) / 0.01));

        V(outp, vcmo) <+ vo / 2;
        V(outn, vcmo) <+ -vo / 2;
    end
endmodule
