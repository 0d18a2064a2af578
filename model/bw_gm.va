// bw_gm: fully differential transconductor of the baffle-wake filter
`include "disciplines.vams"

module bw_gm(inp, inn, outp, outn, ref, act, line);
    inout inp, inn, outp, outn, ref, act, line;
    electrical inp, inn, outp, outn, ref, act, line;

    parameter real gm = 1e-3 from (0:inf);    // differential Gm at rest, S
    parameter real c3 = 0;                    // cubic term, 1/V^2
    parameter real tz = 0;                    // phase lead of Gm, as a zero, s
    parameter real t3 = 0;                    // cubic term of the lead, s/V^2
    parameter real go = 0 from [0:inf);       // output conductance per side, S
    parameter real co = 0 from [0:inf);       // output capacitance per side, F
    parameter real ci = 0 from [0:inf);       // input capacitance per side, F
    parameter real cf = 0;                    // gate-drain coupling from each input to the opposite output, F
    parameter real kline = 0;                 // Gm share per volt of ripple on the tails' bias line, 1/V
    parameter real go3 = 0;                   // cubic term of the output conductance per side, S/V^2
    parameter real qo3 = 0;                   // cubic term of the output charge per side, F/V^2
    parameter real gi3 = 0;                   // cubic term of the input conductance per side, S/V^2
    parameter real qi3 = 0;                   // cubic term of the input charge per side, F/V^2
    parameter real x21 = 0;                   // Gm term in vd^2 vo, vo the cell's own output, 1/V^2
    parameter real x12 = 0;                   // Gm term in vd vo^2, 1/V^2
    parameter real q21 = 0;                   // lead term in vd^2 vo, s/V^2
    parameter real q12 = 0;                   // lead term in vd vo^2, s/V^2
    parameter real goff = 1e-12 from (0:inf); // output conductance in power-down, S

    real vd, vo, id, lead, share, vp, vn, wp, wn;

    analog begin
        // act is the share of tail current after a wake, 1 in steady state
        share = V(act);
        vd = V(inp, inn);
        vo = V(outp, outn);
        id = share * (1 + kline * V(line)) * gm
             * (vd + c3 * vd * vd * vd + x21 * vd * vd * vo + x12 * vd * vo * vo);
        lead = share * (1 + kline * V(line)) * gm
               * (tz * vd + t3 * vd * vd * vd + q21 * vd * vd * vo + q12 * vd * vo * vo);

        // output current, out of outp less out of outn
        I(outp, ref) <+ -id / 2 - ddt(lead) / 2;
        I(outn, ref) <+ id / 2 + ddt(lead) / 2;

        // output and input loading
        vp = V(outp, ref);
        vn = V(outn, ref);
        I(outp, ref) <+ (share * go + goff) * vp;
        I(outn, ref) <+ (share * go + goff) * vn;
        I(outp) <+ ddt(co * V(outp));
        I(outn) <+ ddt(co * V(outn));
        I(inp) <+ ddt(ci * V(inp));
        I(inn) <+ ddt(ci * V(inn));
        I(inp, outn) <+ ddt(cf * V(inp, outn));
        I(inn, outp) <+ ddt(cf * V(inn, outp));

        // compression of the loads about the operating point, returned to ground so that no
        // harmonic current flows into the reference
        wp = V(inp, ref);
        wn = V(inn, ref);
        I(outp) <+ share * go3 * vp * vp * vp + ddt(qo3 * vp * vp * vp);
        I(outn) <+ share * go3 * vn * vn * vn + ddt(qo3 * vn * vn * vn);
        I(inp) <+ share * gi3 * wp * wp * wp + ddt(qi3 * wp * wp * wp);
        I(inn) <+ share * gi3 * wn * wn * wn + ddt(qi3 * wn * wn * wn);
    end
endmodule
