baffle-wake startup, late: power-on with a 10 us supply ramp and en low until 50 us, code 7
* The figure runs from the rising edge of en. The run starts from zero (uic), and the tone starts
* where it is measured, so the ramp and the 40 us in power-down take long steps.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 late=1
.include benches/startup_circuit.inc

.control
save v(outp) v(outn) v(ens) v(vdd)
tran 20n 51.5u uic
let vout = v(outp) - v(outn)
wrdata startup_late.txt vout v(ens)
.endc
.end
