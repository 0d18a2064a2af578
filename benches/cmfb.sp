baffle-wake cmfb: loop gain of each CMFB loop, broken in place, at codes 0 and 15
* Each loop runs through a probe: Vl (driver to junction) and Vm (junction to load gates), with
* Il into the junction. Middlebrook's two injections give Tv = -v(driver)/v(load) with Vl driven
* and Ti = i(Vl)/i(Vm) with Il driven, and T = (Tv Ti - 1)/(Tv + Ti + 2).
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0
.param sv1=0 sv2=0 sv3=0 sv4=0 si1=0 si2=0 si3=0 si4=0
.include cells/biquad1.spice
.include cells/biquad2.spice

Vdd vdd 0 {vdd}
* The v(vdd)/vdd factor is 1 at the operating point, as in the shared fixture. Without it, and with
* vcm_hold tied to vcm in active mode, the operating point at slow, code 0, went to the fallback.
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}
Ecm cm 0 vcm 0 1
.param cm_offset=0
Voffset cmo cm {cm_offset}
Rsp cmo inp 25
Rsn cmo inn 25
Ven en 0 {vdd}
Vt0 tr0 0 {b0*vdd}
Vt1 tr1 0 {b1*vdd}
Vt2 tr2 0 {b2*vdd}
Vt3 tr3 0 {b3*vdd}

* the filter of bpf, with its four loops through probes
XBI iref vbn vbn_cm vbn_buf 0 bias
XHO vcm vcm_hold vcm_hold vcmfb_hold vbn_cm run hold vdd 0 hold
XDR en tr0 tr1 tr2 tr3 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers
XQ1 inp inn m1p m1n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ d1 g1 d2 g2 vdd 0 biquad1
XQ2 m1p m1n m2p m2n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ d3 g3 d4 g4 vdd 0 biquad2
XBU m2p m2n outp outn vbn_buf run_b vdd 0 buffer
Clp outp 0 2p
Cln outn 0 2p

* probes
Vl1 j1 d1 dc 0 ac {sv1}
Vm1 j1 g1 dc 0
Il1 0 j1 dc 0 ac {si1}
Vl2 j2 d2 dc 0 ac {sv2}
Vm2 j2 g2 dc 0
Il2 0 j2 dc 0 ac {si2}
Vl3 j3 d3 dc 0 ac {sv3}
Vm3 j3 g3 dc 0
Il3 0 j3 dc 0 ac {si3}
Vl4 j4 d4 dc 0 ac {sv4}
Vm4 j4 g4 dc 0
Il4 0 j4 dc 0 ac {si4}

.control
let code = 0
while code < 16
  let bit = code/15
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  let loop = 1
  while loop < 5
    * voltage injection
    alterparam sv$&loop = 1
    alterparam si$&loop = 0
    reset
    ac dec 20 10k 2g
    let tv = -v(d$&loop)/v(g$&loop)
    set vplot = $curplot
    alterparam sv$&loop = 0
    alterparam si$&loop = 1
    reset
    ac dec 20 10k 2g
    let ti = i(vl$&loop)/i(vm$&loop)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tdb=0 fall=1
    meas ac phase_u find tph at=fu
    let pm = 180 + phase_u
    let dc_gain = tdb[0]
    echo "loop $&loop code $&code: dc gain $&dc_gain dB, unity $&fu Hz"
    echo "pm_deg = $&pm"
    alterparam si$&loop = 0
    let loop = loop + 1
  end
  let code = code + 15
end
.endc
.end
