baffle-wake wake_ctrl as transistors: dvdd current in power-down with the clock running
* The routed controller and the drivers cell with the filter's estimated gate load, at the trim
* code of the powerdown bench. A short en pulse wakes the filter for about six clock periods and
* puts it back to sleep, so the gate has shut once after activity. A second controller on its own
* dvdd source sees the same pins with rst_n held low throughout. Each dvdd current is averaged
* over 16 clock periods from 0.8 us. The supplies ramp from zero with reset low, as in
* benches/cells/wake_ctrl_idd.sp, because the flops have no DC operating point of their own.
.param period=31.25n
.csparam supply={dvdd}

Vdd vdd 0 pwl(0 0 20n {vdd})
Vdvdd dvdd 0 pwl(0 0 20n {dvdd})
Vdvdd_reset dvdd_reset 0 pwl(0 0 20n {dvdd})

* clock through 200 ohm with 0.2 ns edges
Vclk clks 0 pulse(0 {dvdd} 40n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clks clk 200

* pins through 1 kohm, 1 ns edges: reset until 100 ns, en from 200 to 400 ns, code 7
Vrst rsts 0 pwl(0 0 100n 0 101n {dvdd})
Ven ens 0 pwl(0 0 200n 0 201n {dvdd} 400n {dvdd} 401n 0)
Vtrim trims 0 {dvdd}
Rrst rsts rst 1k
Ren ens en 1k
Rtrim trims trim 1k
Rrst_held 0 rst_held 1k

* supervisor: supply_good rises with a 1 ns edge as the supply ramp crosses 1.04 V
Vsg sgs 0 pwl(0 0 {20n*1.04/dvdd} 0 {20n*1.04/dvdd+1n} {dvdd})
Rsg sgs sg 1k
Rsg_held sgs sg_held 1k

XC clk en fe ready rst sg ft0 ft1 ft2 ft3 trim trim trim 0 dvdd 0 wake_ctrl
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

* held in reset
XCR clk en fe_r ready_r rst_held sg_held ft0_r ft1_r ft2_r ft3_r trim trim trim 0 dvdd_reset 0 wake_ctrl
XDRR fe_r ft0_r ft1_r ft2_r ft3_r run_r run_b_r hold_r hold_b_r t0_r t1_r t2_r t3_r vdd 0 drivers
Cready_r ready_r 0 20f
Crun_r run_r 0 6p
Crunb_r run_b_r 0 6p
Chold_r hold_r 0 0.3p
Choldb_r hold_b_r 0 0.3p
Ct0_r t0_r 0 0.1p
Ct1_r t1_r 0 0.1p
Ct2_r t2_r 0 0.1p
Ct3_r t3_r 0 0.1p

.control
save v(fe) v(hold) i(Vdvdd) v(fe_r) v(ready_r) i(Vdvdd_reset)
tran 0.1n 1.3u 0 1n uic

* the filter woke and is asleep again over the window
let half = 0.5 * supply
meas tran woke max v(fe) from=200n to=500n
meas tran asleep max v(fe) from=0.8u to=1.3u
let filter_woke_v = woke
let filter_en_asleep_v = asleep
echo filter_woke_v = $&filter_woke_v
echo filter_en_asleep_v = $&filter_en_asleep_v
echo supply_v = $&supply
* the controller held in reset keeps its outputs low from the moment its supply is up
meas tran reset_fe max v(fe_r) from=20n to=1.3u
meas tran reset_ready max v(ready_r) from=20n to=1.3u
let reset_filter_en_v = reset_fe
let reset_ready_v = reset_ready
echo reset_filter_en_v = $&reset_filter_en_v
echo reset_ready_v = $&reset_ready_v

meas tran idd_clocked avg i(Vdvdd) from=0.8u to=1.3u
let idd_ctrl_ua = -idd_clocked * 1e6
echo idd_ctrl_ua = $&idd_ctrl_ua
meas tran idd_reset avg i(Vdvdd_reset) from=0.8u to=1.3u
let idd_ctrl_reset_ua = -idd_reset * 1e6
echo idd_ctrl_reset_ua = $&idd_ctrl_reset_ua
.endc
.end
