// bw_buffer: differential source-follower output stage
`include "disciplines.vams"

module bw_buffer(inp, inn, outp, outn, ref, act, vss);
    inout inp, inn, outp, outn, ref, act, vss;
    electrical inp, inn, outp, outn, ref, act, vss;

    parameter real a0 = 0.85 from (0:inf);    // differential gain at low frequency
    parameter real gout = 1e-3 from (0:inf);  // output conductance per side, S
    parameter real shift = 0.4;               // level shift from input to output, V
    parameter real ci = 0 from [0:inf);       // input capacitance per side, F
    parameter real goff = 1e-9 from (0:inf);  // output conductance in power-down, S

    real vd, vc, drive;

    analog begin
        vd = V(inp, inn);
        vc = (V(inp, vss) + V(inn, vss)) / 2;
        drive = V(act) * gout + goff;

        // each side follows its input less the level shift
        I(outp, vss) <+ drive * (V(outp, vss) - (vc - shift + a0 * vd / 2));
        I(outn, vss) <+ drive * (V(outn, vss) - (vc - shift - a0 * vd / 2));
        I(inp) <+ ddt(ci * V(inp));
        I(inn) <+ ddt(ci * V(inn));
    end
endmodule
