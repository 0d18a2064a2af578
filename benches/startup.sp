baffle-wake startup: power-on with a 10 us supply ramp, en following it and reset released inside it
* The clock runs from the start of the ramp, and the power-on reset is released at 7 us, 0.7 of
* the supply. The supervisor's supply_good still holds the controller in reset then, until vdd
* reaches its threshold. The run starts from zero (uic), because the point is the way up from no
* supply at all. The tone starts as reset is released. benches/startup_bench.py sets the code that
* the trim search chose and runs this deck, benches/startup_reset.sp and benches/startup_late.sp,
* each in an ngspice run of its own, because the controller in d_cosim cannot start twice in one run.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 dip_start=1 late=0
.param rst_release=7u clock_start=0 tone_start=7u
.include benches/startup_circuit.inc

* The run ends 5 us after the ramp, about nine times the slowest settling seen at any corner,
* because every period of the tone after the ramp costs time steps.

.control
save v(outp) v(outn) v(vdd) v(ready) v(rst_n) v(supply_good) v(filter_en)
tran 20n 15u uic
let vout = v(outp) - v(outn)
wrdata startup_on.txt vout v(vdd)
wrdata startup_on_ready.txt v(ready) v(rst_n)
wrdata startup_on_supply.txt v(supply_good) v(filter_en)
.endc
.end
