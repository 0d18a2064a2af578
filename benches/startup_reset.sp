baffle-wake startup, reset late: power-on with a 10 us supply ramp, en following it, reset at 10.2 us
* The clock starts as the ramp ends and reset is released 200 ns later, so the filter wakes from
* the power-down state on a settled supply. The run starts from zero (uic), and the tone starts
* where the figure starts, so the ramp takes long steps.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 dip_start=1 late=0
.param rst_release=10.2u clock_start=10u tone_start=10u
.include benches/startup_circuit.inc

* The run ends 5 us after the ramp, about nine times the slowest settling seen at any corner,
* because every period of the tone after the ramp costs time steps.

.control
save v(outp) v(outn) v(vdd) v(ready) v(rst_n)
tran 20n 15u uic
let vout = v(outp) - v(outn)
wrdata startup_reset.txt vout v(vdd)
wrdata startup_reset_ready.txt v(ready) v(rst_n)
.endc
.end
