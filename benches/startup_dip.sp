baffle-wake startup, dip: the supply dips to 0.85 V and back while en is high and ready
* The supply ramps in 10 us and reset is released at 10.2 us, as in benches/startup_reset.sp. At
* 11.5 us, with ready high, vdd and dvdd fall to 0.85 V in 1 us, stay there 1 us and come back in
* 1 us. The supervisor's supply_good resets the controller on the way down, so the filter sleeps,
* and the wake starts again once the supply is back above its threshold.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 dip_start=11.5u late=0
.param rst_release=10.2u clock_start=10u tone_start=10u
.include benches/startup_circuit.inc

.control
save v(outp) v(outn) v(vdd) v(ready) v(supply_good) v(filter_en)
tran 20n 17u uic
let vout = v(outp) - v(outn)
wrdata startup_dip.txt vout v(vdd)
wrdata startup_dip_ready.txt v(ready) v(supply_good)
wrdata startup_dip_enable.txt v(filter_en) v(vdd)
.endc
.end
