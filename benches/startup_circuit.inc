* startup circuit: supply ramp, reference, source, pins, wake_ctrl in d_cosim and the filter
* The deck that includes this sets amp, ftone, b0..b3, late (en low until 50 us), the release of
* reset (rst_release), the start of the clock (clock_start) and of the tone (tone_start).

.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

* supply ramp and a reference current that comes up with it
Vdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Bref 0 iref i=20u*(temper+273.15)/300.15*v(vdd)/{vdd}

* source at the filter's own common mode, 25 ohm a side
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 sin(0 {amp/4} {ftone} {tone_start})
Vsn sn cm dc 0 sin(0 {-amp/4} {ftone} {tone_start})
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
* The clock and reset pins follow dvdd, as the chip's own clock and power-on reset would. Until
* the clock runs and reset is released, every output of the controller stays low.
.param clock_period=31.25n
Vclkp clkp 0 pulse(0 1 {clock_start} 1n 1n {clock_period/2-1n} {clock_period})
Bclk clks 0 v=v(clkp)*v(dvdd)
Rclk clks clk 200
Vpor por 0 pwl(0 0 {rst_release} 0 {rst_release+1n} 1)
Brst rsts 0 v=v(por)*v(dvdd)
Rrst rsts rst_n 1k

.include benches/controller.inc
XF inp inn outp outn filter_en ft0 ft1 ft2 ft3 iref vcm vdd 0 bpf
Clp outp 0 2p
Cln outn 0 2p
