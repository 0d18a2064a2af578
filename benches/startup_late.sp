baffle-wake startup, late: power-on with a 10 us supply ramp and en low until 50 us
* The figure runs from the rising edge of en. The run starts from zero (uic), and the tone starts
* where it is measured. The clock starts 1 us before en rises, so the ramp and the 40 us in
* power-down take long steps, and the controller leaves reset at its first edges.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 dip_start=1 late=1
.param rst_release=10.2u clock_start=49u tone_start=50u
.include benches/startup_circuit.inc

.control
save v(outp) v(outn) v(ens) v(ready)
tran 20n 51.5u uic
let vout = v(outp) - v(outn)
wrdata startup_late.txt vout v(ens)
wrdata startup_late_ready.txt v(ready) v(ens)
.endc
.end
