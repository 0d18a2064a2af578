baffle-wake response: differential gain from 1 Hz to 300 MHz at one trim code
.param amp=0 ftone=30meg code=7
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
+ b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.include benches/fixture.inc
Ven ens 0 {vdd}

.control
ac dec 40 1 300meg
let gain = db(v(outp) - v(outn))
meas ac g_dc find gain at=1
meas ac g_1mhz find gain at=1meg
meas ac g_30mhz find gain at=30meg

* rejection against the gain at 30 MHz, with 1 Hz standing in for DC
let rejection_dc_db = g_30mhz - g_dc
let rejection_1mhz_db = g_30mhz - g_1mhz
echo "gain_30mhz_db = $&g_30mhz"
echo "rejection_dc_db = $&rejection_dc_db"
echo "rejection_1mhz_db = $&rejection_1mhz_db"
wrdata response_ac.txt gain
.endc
.end
