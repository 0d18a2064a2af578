baffle-wake startup: power-on with a 10 us supply ramp and en following it, 100 mVpp at 30 MHz
* The figure runs from the end of the ramp. The run starts from zero (uic), because the point is
* the way up from no supply at all, and the tone starts where it is measured, so the ramp takes
* long steps. benches/startup_bench.py runs this deck and benches/startup_late.sp, each in an
* ngspice run of its own, because the controller in d_cosim cannot start twice in one run.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 late=0
.include benches/startup_circuit.inc

.control
save v(outp) v(outn) v(ens) v(vdd)
tran 20n 25u uic
let vout = v(outp) - v(outn)
wrdata startup_on.txt vout v(vdd)
.endc
.end
