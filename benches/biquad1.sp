baffle-wake biquad1: the low pole pair alone, loaded by the input of biquad2
.param b0=1 b1=1 b2=1 b3=0

.include cells/biquad1.spice
.include cells/biquad2.spice

Vdd vdd 0 {vdd}

* reference current, PTAT, 20 uA at 27 C, as in the filter's fixture
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}

* bias, holds and drivers of the filter
XBI iref vbn vbn_cm vbn_buf 0 bias
XHO vcm vcm_hold vcm_hold vcmfb_hold vbn_cm run hold vdd 0 hold
XDR en tr0 tr1 tr2 tr3 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers
Cbuf vbn_buf 0 1p

* 50 ohm differential source at the filter's common mode
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 25
Rsn sn inn 25

* enable held high for the AC analysis (a pulse would leave the fallback operating point
* disabled), code 7 through 1 kohm
Ven ens 0 {vdd}
Ren ens en 1k
Vt0 tr0s 0 {b0*vdd}
Vt1 tr1s 0 {b1*vdd}
Vt2 tr2s 0 {b2*vdd}
Vt3 tr3s 0 {b3*vdd}
Rt0 tr0s tr0 1k
Rt1 tr1s tr1 1k
Rt2 tr2s tr2 1k
Rt3 tr3s tr3 1k

* the block, and biquad2 as its load
XQ1 inp inn m1p m1n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm11 cm11 cm12 cm12 vdd 0 biquad1
XQ2 m1p m1n m2p m2n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm21 cm21 cm22 cm22 vdd 0 biquad2

.control
ac dec 40 1meg 300meg
let gain = db(v(m1p) - v(m1n))
let peak = vecmax(gain)
meas ac g3 find gain at=3meg
meas ac g150 find gain at=150meg
let rlow = peak - g3
let rhigh = peak - g150
if rlow < rhigh
  let rejection_db = rlow
else
  let rejection_db = rhigh
end
echo "peak_db = $&peak"
echo "rejection_low_db = $&rlow"
echo "rejection_high_db = $&rhigh"
echo "rejection_db = $&rejection_db"
.endc
.end
