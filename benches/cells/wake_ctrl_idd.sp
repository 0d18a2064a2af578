baffle-wake wake_ctrl as transistors: wake, sleep and dvdd current in power-down
* The routed controller drives the drivers cell with the filter's estimated gate load. After one
* wake and sleep it stays in power-down, and the dvdd current is averaged from 1.5 to 2.5 us with
* the 32 MHz clock running and from 2.8 to 3.3 us with the clock stopped low, which leaves leakage.
.param period=31.25n
.csparam period={period}
.csparam supply={dvdd}

* Both supplies ramp up in 20 ns from zero with reset low, and the clock starts at 40 ns, because
* at slow, -40 C the flops left the DC operating point undecided and neither gmin stepping nor
* ngspice's fallback found one.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdvdd dvdd 0 pwl(0 0 20n {dvdd})

* clock through 200 ohm with 0.2 ns edges
Vclk clkp 0 pulse(0 {dvdd} 40n 0.2n 0.2n {period/2-0.2n} {period})
Bclk clks 0 v=v(clkp)*(time < 2.5u ? 1 : 0)
Rclk clks clk 200

* pins through 1 kohm, 1 ns edges: reset until 100 ns, wake at 200 ns, sleep at 1200 ns
Vrst rsts 0 pwl(0 0 100n 0 101n {dvdd})
Ven ens 0 pwl(0 0 200n 0 201n {dvdd} 1200n {dvdd} 1201n 0)
Vtrim trims 0 {dvdd}
Rrst rsts rst 1k
Ren ens en 1k
Rtrim trims trim 1k

* supervisor: supply_good rises with a 1 ns edge as the supply ramp crosses 1.04 V
Vsg sgs 0 pwl(0 0 {20n*1.04/dvdd} 0 {20n*1.04/dvdd+1n} {dvdd})
Rsg sgs sg 1k

XC clk en fe ready rst sg ft0 ft1 ft2 ft3 trim 0 trim 0 dvdd 0 wake_ctrl
XDR fe ft0 ft1 ft2 ft3 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers
Cready ready 0 20f
Crun run 0 6p
Crunb run_b 0 6p
Chold hold 0 0.3p
Choldb hold_b 0 0.3p
Ct0 t0 0 0.1p
Ct1 t1 0 0.1p
Ct2 t2 0 0.1p
Ct3 t3 0 0.1p

.control
save v(run) v(hold) v(t0) v(t1) v(t2) v(t3) v(ready) i(Vdvdd)
tran 0.1n 3.3u 0 1n uic
let half = 0.5 * supply
meas tran run_up when v(run)=$&half td=150n rise=1
meas tran ready_up when v(ready)=$&half td=150n rise=1
meas tran hold_up when v(hold)=$&half td=1150n rise=1
meas tran t0_active min v(t0) from=400n to=1200n
meas tran t1_active max v(t1) from=400n to=1200n
let wake_latency_ns = (run_up - 201n) * 1e9
let sleep_latency_ns = (hold_up - 1201n) * 1e9
let ready_after_run_ns = (ready_up - run_up) * 1e9
echo wake_latency_ns = $&wake_latency_ns
echo sleep_latency_ns = $&sleep_latency_ns
echo ready_after_run_ns = $&ready_after_run_ns
meas tran idd_clocked avg i(Vdvdd) from=1.5u to=2.5u
meas tran idd_stopped avg i(Vdvdd) from=2.8u to=3.3u
let idd_ctrl_ua = -idd_clocked * 1e6
let idd_leak_ua = -idd_stopped * 1e6
echo idd_ctrl_ua = $&idd_ctrl_ua
echo idd_leak_ua = $&idd_leak_ua
.endc
.end
