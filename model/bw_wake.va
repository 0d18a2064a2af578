// bw_wake: drivers, bias lines and supply of the baffle-wake filter, as continuous-time states
`include "disciplines.vams"

module bw_wake(en, iref, vcm, vdd, vss, act, hold);
    inout en, iref, vcm, vdd, vss, act, hold;
    electrical en, iref, vcm, vdd, vss, act, hold;
    electrical run, line;

    parameter real tdelay = 5e-9 from (0:inf); // enable edge to half the footer current, s
    parameter real trise = 2e-9 from (0:inf);  // 10 to 90% of the footer current, s
    parameter real kick = 0;                   // bias line share lost as the footers close
    parameter real tbias = 50e-9 from (0:inf); // bias line recovery, s
    parameter real ion = 5e-3 from [0:inf);    // active supply current, A
    parameter real ioff = 3e-6 from [0:inf);   // power-down supply current, A
    parameter real ratio = 0.648;              // vcm against the supply
    parameter real rcm = 18e3 from (0:inf);    // source resistance of vcm, ohm
    parameter real rref = 25e3 from (0:inf);   // reference input, ohm
    parameter real width = 0.02 from (0:inf);  // logic threshold width of en, V

    real trun, span, enabled, footers;

    analog begin
        // The drivers' state crosses one half after tdelay, and the footers turn on around
        // that point over trise.
        trun = tdelay / ln(2);
        span = 0.5 * tanh(trise / (2 * trun)) / atanh(0.8);
        enabled = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / width));
        footers = 0.5 * (1 + tanh((V(run) - 0.5) / span));

        // trun d(run)/dt = enabled - run
        I(run) <+ V(run) - enabled;
        I(run) <+ ddt(trun * V(run));

        // tbias d(line)/dt = 1 - line - kick tbias d(footers)/dt
        I(line) <+ V(line) - 1;
        I(line) <+ ddt(tbias * V(line));
        I(line) <+ ddt(kick * tbias * footers);

        // share of tail current, read by every cell, and the holds
        I(act) <+ V(act) - footers * V(line);
        I(hold) <+ V(hold) - (1 - footers);

        // supply, reference and vcm pins
        I(vdd, vss) <+ ioff + (ion - ioff) * footers;
        I(iref, vss) <+ V(iref, vss) / rref;
        I(vcm, vss) <+ (V(vcm, vss) - ratio * V(vdd, vss)) / rcm;
    end
endmodule
