// bw_node: one differential filter node, its trimmed capacitor bank, fixed loads and hold switches
`include "disciplines.vams"

module bw_node(p, n, ref, t0, t1, t2, t3, hold, vdd, vss);
    inout p, n, ref, t0, t1, t2, t3, hold, vdd, vss;
    electrical p, n, ref, t0, t1, t2, t3, hold, vdd, vss;

    parameter real c0 = 1e-12 from (0:inf);   // per side at code 0, every fixed load included, F
    parameter real d0 = 0;                    // added by trim bit 0, F
    parameter real d1 = 0;
    parameter real d2 = 0;
    parameter real d3 = 0;
    parameter real g0 = 0 from [0:inf);       // loss per side at code 0, S
    parameter real e0 = 0;                    // loss added by trim bit 0, S
    parameter real e1 = 0;
    parameter real e2 = 0;
    parameter real e3 = 0;
    parameter real g3 = 0;                    // cubic term of the loss per side, S/V^2
    parameter real q3 = 0;                    // cubic term of the charge per side, F/V^2
    parameter real gh = 1e-4 from [0:inf);    // hold switch conductance, S
    parameter real vh = 0;                    // held level against ref, V
    parameter real width = 0.02 from (0:inf); // logic threshold width, V

    real half, b0, b1, b2, b3, c, g, vp, vn;

    analog begin
        // trim bits, smooth at half the supply
        half = V(vdd, vss) / 2;
        b0 = 0.5 * (1 + tanh((V(t0, vss) - half) / width));
        b1 = 0.5 * (1 + tanh((V(t1, vss) - half) / width));
        b2 = 0.5 * (1 + tanh((V(t2, vss) - half) / width));
        b3 = 0.5 * (1 + tanh((V(t3, vss) - half) / width));
        c = c0 + b0 * d0 + b1 * d1 + b2 * d2 + b3 * d3;
        g = g0 + b0 * e0 + b1 * e1 + b2 * e2 + b3 * e3;

        // bank and loads, per side
        I(p, vss) <+ ddt(c * V(p, vss));
        I(n, vss) <+ ddt(c * V(n, vss));
        I(p, ref) <+ g * V(p, ref);
        I(n, ref) <+ g * V(n, ref);

        // compression of the bank's switches and junctions about the operating point, returned
        // to ground so that no harmonic current flows into the reference
        vp = V(p, ref);
        vn = V(n, ref);
        I(p, vss) <+ g3 * vp * vp * vp + ddt(q3 * vp * vp * vp);
        I(n, vss) <+ g3 * vn * vn * vn + ddt(q3 * vn * vn * vn);

        // hold switches to the held level
        I(p, ref) <+ gh * V(hold) * (V(p, ref) - vh);
        I(n, ref) <+ gh * V(hold) * (V(n, ref) - vh);
    end
endmodule
