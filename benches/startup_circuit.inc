* startup circuit: supply ramp, supervisor, reference, source, pins, wake_ctrl in d_cosim and the filter
* The deck that includes this sets amp, ftone, b0..b3, late (en low until 50 us), the release of
* reset (rst_release), the start of the clock (clock_start) and of the tone (tone_start), and the
* start of a supply dip (dip_start, beyond the run for none).

.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

* supply ramp, and the dip: down to dip_low in dip_fall, held for dip_hold, and back in dip_fall
.param dip_low=0.85 dip_fall=1u dip_hold=1u
Vdd vdd 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start+dip_fall} {dip_low}
+ {dip_start+dip_fall+dip_hold} {dip_low} {dip_start+2*dip_fall+dip_hold} {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd} {dip_start} {dvdd} {dip_start+dip_fall} {dip_low}
+ {dip_start+dip_fall+dip_hold} {dip_low} {dip_start+2*dip_fall+dip_hold} {dvdd})

* chip supply supervisor
* supply_good rises as vdd crosses sg_rise upward and falls sg_fall_delay after vdd crosses sg_fall
* downward, with 1 ns edges at the dvdd level through 1 kohm. The thresholds sit at the bottom of
* the supervisor's allowed window and the fall at its longest delay, the latest ready and the
* earliest filter for these benches.
.param sg_rise=1.04 sg_fall=1.04 sg_fall_delay=20n
.param sg_on={10u*sg_rise/vdd}
.param sg_off={dip_start+dip_fall*(vdd-sg_fall)/(vdd-dip_low)+sg_fall_delay}
.param sg_back={dip_start+dip_fall+dip_hold+dip_fall*(sg_rise-dip_low)/(vdd-dip_low)}
Vsgp sgp 0 pwl(0 0 {sg_on} 0 {sg_on+1n} 1 {sg_off} 1 {sg_off+1n} 0 {sg_back} 0 {sg_back+1n} 1)
Bsg sgs 0 v=v(sgp)*v(dvdd)
Rsg sgs supply_good 1k

* reference current that comes up with the supply and holds its value from 1.0 V up, as the
* chip's reference generator would once it has its headroom
Bref 0 iref i=20u*(temper+273.15)/300.15*min(v(vdd)/1.0, 1)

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
