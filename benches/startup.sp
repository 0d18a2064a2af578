baffle-wake startup: power-on with a 10 us supply ramp, 100 mVpp tone at 30 MHz, code 7
* late = 0: en follows the supply, and the figure runs from the end of the ramp.
* late = 1: en stays low until 50 us, and the figure runs from its rising edge.
* Both runs start from zero (uic), because the point is the way up from no supply at all. The
* tone starts where it is measured, so the ramp and the sleep take long steps.
.param amp=0.1 ftone=30meg b0=1 b1=1 b2=1 b3=0 late=0
.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

* supply ramp and a reference current that comes up with it
Vdd vdd 0 pwl(0 0 10u {vdd})
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}

* source at the filter's own common mode, 25 ohm a side
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 sin(0 {amp/4} {ftone} {10u + 40u*late})
Vsn sn cm dc 0 sin(0 {-amp/4} {ftone} {10u + 40u*late})
Rsp sp inp 25
Rsn sn inn 25

* trim pins and enable through 1 kohm
Vt0 tr0s 0 pwl(0 0 10u {b0*vdd})
Vt1 tr1s 0 pwl(0 0 10u {b1*vdd})
Vt2 tr2s 0 pwl(0 0 10u {b2*vdd})
Vt3 tr3s 0 pwl(0 0 10u {b3*vdd})
Rt0 tr0s tr0 1k
Rt1 tr1s tr1 1k
Rt2 tr2s tr2 1k
Rt3 tr3s tr3 1k
Ven ens 0 pwl(0 0 10u {vdd*(1-late)} 50u {vdd*(1-late)} 50.001u {vdd})
Ren ens en 1k

XF inp inn outp outn en tr0 tr1 tr2 tr3 iref vcm vdd 0 bpf
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(ens) v(vdd)
tran 20n 25u uic
let vout = v(outp) - v(outn)
wrdata startup_on.txt vout v(vdd)
destroy

alterparam late = 1
reset
save v(outp) v(outn) v(ens) v(vdd)
tran 20n 51.5u uic
let vout = v(outp) - v(outn)
wrdata startup_late.txt vout v(ens)
.endc
.end
