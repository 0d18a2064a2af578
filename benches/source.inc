* bench pins: supply, PTAT reference, 50 ohm differential source at vcm, trim and enable pins

Vdd vdd 0 {vdd}

* reference current, PTAT, 20 uA at 27 C
* The v(vdd)/vdd factor is 1 at the operating point. It stays for the crossing of slow process,
* 1.08 V and 125 C, the one case that still needs ngspice's transient fallback, because the
* fallback ramps the supply but not a B-source.
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}

* source at the filter's own common mode, 25 ohm a side, shifted by cm_offset
.param cm_offset=0
Ecm cm0 0 vcm 0 1
Voffset cm cm0 {cm_offset}
Vsp sp cm dc 0 ac 0.5 sin(0 {amp/4} {ftone})
Vsn sn cm dc 0 ac -0.5 sin(0 {-amp/4} {ftone})
Rsp sp inp 25
Rsn sn inn 25

* trim pins through 1 kohm
Vt0 tr0s 0 {b0*vdd}
Vt1 tr1s 0 {b1*vdd}
Vt2 tr2s 0 {b2*vdd}
Vt3 tr3s 0 {b3*vdd}
Rt0 tr0s tr0 1k
Rt1 tr1s tr1 1k
Rt2 tr2s tr2 1k
Rt3 tr3s tr3 1k
Ren ens en 1k
