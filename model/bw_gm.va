// bw_gm: fully differential transconductor of the baffle-wake filter
`include "disciplines.vams"

module bw_gm(inp, inn, outp, outn, ref, act);
    inout inp, inn, outp, outn, ref, act;
    electrical inp, inn, outp, outn, ref, act;

    parameter real gm = 1e-3 from (0:inf);    // differential Gm at rest, S
    parameter real c3 = 0;                    // cubic term, 1/V^2
    parameter real tz = 0;                    // phase lead of Gm, as a zero, s
    parameter real t3 = 0;                    // cubic term of the lead, s/V^2
    parameter real go = 0 from [0:inf);       // output conductance per side, S
    parameter real co = 0 from [0:inf);       // output capacitance per side, F
    parameter real ci = 0 from [0:inf);       // input capacitance per side, F
    parameter real cf = 0;                    // gate-drain coupling from each input to the opposite output, F
    parameter real go3 = 0;                   // cubic term of the output conductance per side, S/V^2
    parameter real qo3 = 0;                   // cubic term of the output charge per side, F/V^2
    parameter real goff = 1e-12 from (0:inf); // output conductance in power-down, S

    real vd, id, lead, share, vp, vn;

    analog begin
        // act is the share of tail current after a wake, 1 in steady state
        share = V(act);
        vd = V(inp, inn);
        id = share * gm * (vd + c3 * vd * vd * vd);
        lead = share * gm * (tz * vd + t3 * vd * vd * vd);

        // output current, out of outp less out of outn
        I(outp, ref) <+ -id / 2 - ddt(lead) / 2;
        I(outn, ref) <+ id / 2 + ddt(lead) / 2;

        // output and input loading
        vp = V(outp, ref);
        vn = V(outn, ref);
        I(outp, ref) <+ (share * go + goff) * vp + share * go3 * vp * vp * vp;
        I(outn, ref) <+ (share * go + goff) * vn + share * go3 * vn * vn * vn;
        I(outp, ref) <+ ddt(qo3 * vp * vp * vp);
        I(outn, ref) <+ ddt(qo3 * vn * vn * vn);
        I(outp) <+ ddt(co * V(outp));
        I(outn) <+ ddt(co * V(outn));
        I(inp) <+ ddt(ci * V(inp));
        I(inn) <+ ddt(ci * V(inn));
        I(inp, outn) <+ ddt(cf * V(inp, outn));
        I(inn, outp) <+ ddt(cf * V(inn, outp));
    end
endmodule
