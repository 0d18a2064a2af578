* startup circuit: supply ramp, reference, source, pins, wake_ctrl in d_cosim and the filter
* The deck that includes this sets amp, ftone, b0..b3 and late.

.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

* supply ramp and a reference current that comes up with it
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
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

* system clock and reset
* Reset is released 200 ns after the ramp. The clock starts as the ramp ends, or 1 us before en
* rises in the late case, so that the 40 us in power-down take long steps. Until the clock runs,
* the controller's reset synchroniser keeps every output low.
.param clock_period=31.25n clock_start={10u + 39u*late}
Vclk clks 0 pulse(0 {dvdd} {clock_start} 1n 1n {clock_period/2-1n} {clock_period})
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 10.2u 0 10.201u {dvdd})
Rrst rsts rst_n 1k

.include benches/controller.inc
XF inp inn outp outn filter_en ft0 ft1 ft2 ft3 iref vcm vdd 0 bpf
Clp outp 0 2p
Cln outn 0 2p
