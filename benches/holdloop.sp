baffle-wake holdloop: loop gain of the vcm_hold follower in power-down, broken in place
* The loop runs through a probe between the follower's output node (vcm_hold, with every held
* capacitor on it) and its feedback input (sense): Vl from the output to the junction, Vm from the
* junction to sense, Il into the junction. T = (Tv Ti - 1)/(Tv + Ti + 2) as in the cmfb bench.
* Code 0 is the lightest load the follower sees while it runs, code 15 the heaviest.
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0 sv=0 si=0
.include cells/biquad1.spice
.include cells/biquad2.spice

Vdd vdd 0 {vdd}
* The v(vdd)/vdd factor is 1 at the operating point. It stays so that ngspice's transient
* fallback, which ramps the supply but not a B-source, would ramp the reference too.
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}
Ecm cm 0 vcm 0 1
Rsp cm inp 25
Rsn cm inn 25
Ven en 0 0
Vt0 tr0 0 {b0*vdd}
Vt1 tr1 0 {b1*vdd}
Vt2 tr2 0 {b2*vdd}
Vt3 tr3 0 {b3*vdd}

* the filter of bpf, with the follower's feedback through the probe
XBI iref vbn vbn_cm vbn_buf 0 bias
XHO vcm vcm_hold sense vcmfb_hold vbn_cm run hold vdd 0 hold
XDR en tr0 tr1 tr2 tr3 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers
XQ1 inp inn m1p m1n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm11 cm11 cm12 cm12 vdd 0 biquad1
XQ2 m1p m1n m2p m2n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm21 cm21 cm22 cm22 vdd 0 biquad2
XBU m2p m2n outp outn vbn_buf run_b vdd 0 buffer
Clp outp 0 2p
Cln outn 0 2p
XWR run 0 cparasitic c=200f
XWRB run_b 0 cparasitic c=200f
XWH hold 0 cparasitic c=100f
XWHB hold_b 0 cparasitic c=100f
XWV vcm_hold 0 cparasitic c=100f
XWB vbn 0 cparasitic c=100f

* probe
Vl junction vcm_hold dc 0 ac {sv}
Vm junction sense dc 0
Il 0 junction dc 0 ac {si}

.control
let code = 0
while code < 16
  let bit = code/15
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit

  * voltage injection
  alterparam sv = 1
  alterparam si = 0
  reset
  ac dec 20 10 100meg
  let tv = -v(vcm_hold)/v(sense)
  set vplot = $curplot

  * current injection
  alterparam sv = 0
  alterparam si = 1
  reset
  ac dec 20 10 100meg
  let ti = i(vl)/i(vm)
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phase_u find tph at=fu
  let pm = 180 + phase_u
  let dc_gain = tdb[0]
  echo "code $&code: dc gain $&dc_gain dB, unity $&fu Hz"
  echo "hold_pm_deg = $&pm"
  let code = code + 15
end
.endc
.end
