baffle-wake power: active supply power at code 7, reference current excluded
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}

.control
tran 1n 400n
let supply = -i(vdd)*v(vdd)
meas tran power_w avg supply from=300n to=400n
let active_mw = power_w*1e3
echo "active_mw = $&active_mw"
.endc
.end
