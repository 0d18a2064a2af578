baffle-wake wake code: the trim bench's code search, for the wake bench
* The filter is driven from its own pins, because the controller's latches are closed while it
* runs, and code_search.inc prints the chosen code.
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}
.include benches/code_search.inc
.end
