baffle-wake biquad1: the low pole pair alone, loaded by the input of biquad2
.param b0=1 b1=1 b2=1 b3=0

.include cells/biquad1.spice

Vdd vdd 0 {vdd}

* bias lines from an NMOS diode on the PTAT reference, 20 uA at 27 C
Bref 0 iref i=20u*(temper+273.15)/300.15
XMD iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRG iref vbn 0 rppd w=1u l=19u b=0
XCG vbn 0 cap_cmim w=70u l=70u
XRC iref vbn_cm 0 rppd w=1u l=19u b=0
XCC vbn_cm 0 cap_cmim w=35u l=35u

* common-mode reference at 24/37 of the supply; vcm_hold sits on vcm in active mode
Vcms vcms 0 {24/37*vdd}
Rcm vcms vcm 18k
Rch vcm vcm_hold 1k
* the CMFB hold switches are off in active mode, so vcmfb_hold only sets their leakage
Vfbh vfbh 0 {0.45*vdd}
Rfbh vfbh vcmfb_hold 100k

* active mode: footers and headers on, holds open, each through 1 kohm
Vrun runs 0 {vdd}
Rrun runs run 1k
Vrunb runbs 0 0
Rrunb runbs run_b 1k
Vhold holds 0 0
Rhold holds hold 1k
Vholdb holdbs 0 {vdd}
Rholdb holdbs hold_b 1k

* code 7 through 1 kohm
Vt0 tr0s 0 {b0*vdd}
Vt1 tr1s 0 {b1*vdd}
Vt2 tr2s 0 {b2*vdd}
Vt3 tr3s 0 {b3*vdd}
Rt0 tr0s t0 1k
Rt1 tr1s t1 1k
Rt2 tr2s t2 1k
Rt3 tr3s t3 1k

* 50 ohm differential source at the common-mode reference
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 25
Rsn sn inn 25

* the block
XQ1 inp inn m1p m1n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm11 cm11 cm12 cm12 vdd 0 biquad1

* biquad2's input: the gates of its gm_in, 224 fF per side and 28 fF from each gate to the
* opposite output, read at 30 MHz with the outputs at AC ground (model bench, typical, gm_in ci
* and cf); slow reads 246 fF and fast 263 fF
Clp m1p 0 252f
Cln m1n 0 252f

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
