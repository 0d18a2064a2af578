baffle-wake function: passband against stopband at code 7
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}

.control
ac dec 40 1meg 300meg
let gain = db(v(outp) - v(outn))
meas ac g6 find gain at=6meg
meas ac g30 find gain at=30meg
meas ac g150 find gain at=150meg
let rlow = g30 - g6
let rhigh = g30 - g150
if rlow < rhigh
  let rejection_db = rlow
else
  let rejection_db = rhigh
end
echo "gain_30mhz_db = $&g30"
echo "rejection_low_db = $&rlow"
echo "rejection_high_db = $&rhigh"
echo "rejection_db = $&rejection_db"
wrdata function_ac.txt gain
.endc
.end
