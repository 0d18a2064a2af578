* bench fixture with wake_ctrl: the pins of benches/fixture.inc drive the controller, which drives
* the filter's en and trim
* A bench sets amp, ftone, b0..b3, its own Ven, the release of reset (rst_release) and the number
* of clock cycles (clock_cycles).

.include cells/biquad1.spice
.include cells/biquad2.spice
.include cells/bpf.spice

.include benches/source.inc
.include benches/controller.inc

* digital supply, system clock with 1 ns edges through 200 ohm, and reset
* The operating point is taken in reset, so the filter starts powered down. A d_cosim deck runs one
* analysis only, because Icarus cannot start a second time in the same ngspice run.
Vdvdd dvdd 0 {dvdd}
.param clock_period=31.25n
Vclk clks 0 pulse(0 {dvdd} {clock_period/2} 1n 1n {clock_period/2-1n} {clock_period} {clock_cycles})
Rclk clks clk 200
Vrst rsts 0 pwl(0 0 {rst_release} 0 {rst_release+1n} {dvdd})
Rrst rsts rst_n 1k

* The supply is in range from the operating point on, so the supervisor's supply_good is high
* throughout.
Vsg sgs 0 {dvdd}
Rsg sgs supply_good 1k

XF inp inn outp outn filter_en ft0 ft1 ft2 ft3 iref vcm vdd 0 bpf
Clp outp 0 2p
Cln outn 0 2p
