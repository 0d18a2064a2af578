baffle-wake logic: wake_ctrl in d_cosim driving the transistor drivers
* The run script replaces @HEADER@, @NETLIST@ and @VVP@ and runs the deck in its own folder.
.include @HEADER@
.include @NETLIST@

.param period=31.25n
.csparam period={period}
.csparam supply={dvdd}
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* 32 MHz system clock, 0.2 ns edges through 200 ohm onto the clock pin and its wire
Vclk clks 0 pulse(0 {dvdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clks clk 200
Cclk clk 0 50f

* pins, 1 ns edges
* reset until 100 ns, wake at 300 ns, trim 5 then 10 while active, sleep at 1200 ns, wake at 1700 ns
Vrst rst 0 pwl(0 0 100n 0 101n {dvdd})
Ven en 0 pwl(0 0 300n 0 301n {dvdd} 1200n {dvdd} 1201n 0 1700n 0 1701n {dvdd})
Vtrim0 trim0 0 pwl(0 {dvdd} 500n {dvdd} 501n 0)
Vtrim1 trim1 0 pwl(0 0 500n 0 501n {dvdd})
Vtrim2 trim2 0 pwl(0 {dvdd} 500n {dvdd} 501n 0)
Vtrim3 trim3 0 pwl(0 0 500n 0 501n {dvdd})
* supervisor: supply_good falls at 1850 ns in the second active time
Vsg sgs 0 pwl(0 {dvdd} 1850n {dvdd} 1851n 0)
Rsg sgs sg 1k

* controller
Apins [sg trim3 trim2 trim1 trim0 en rst clk] [d_sg d_trim3 d_trim2 d_trim1 d_trim0 d_en d_rst d_clk] pin_bridge
.model pin_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Actrl [d_sg d_trim3 d_trim2 d_trim1 d_trim0 d_en d_rst d_clk] [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] wake_ctrl_model
.model wake_ctrl_model d_cosim simulation="ivlng" sim_args=["@VVP@"]

* The outputs switch in 20 ps behind 1.8 kohm, the output resistance of the kit's smallest
* flip-flop from its typical Liberty, so the edges at the drivers take about 0.1 ns.
Aout [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] [ready_s ft3_s ft2_s ft1_s ft0_s fe_s] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={dvdd} t_rise=20p t_fall=20p
Rready ready_s ready 1.8k
Rft3 ft3_s ft3 1.8k
Rft2 ft2_s ft2 1.8k
Rft1 ft1_s ft1 1.8k
Rft0 ft0_s ft0 1.8k
Rfe fe_s fe 1.8k
Cready ready 0 10f
XWft3 ft3 0 cparasitic c=20f
XWft2 ft2 0 cparasitic c=20f
XWft1 ft1 0 cparasitic c=20f
XWft0 ft0 0 cparasitic c=20f
XWfe fe 0 cparasitic c=20f

* drivers, with an estimate of the filter's gate and wire load on each line
* The footers and headers put about 6 pF on run and run_b. The hold and trim switches are
* thin-oxide and small, about 0.3 pF and 0.1 pF with the wire.
XDR fe ft0 ft1 ft2 ft3 run run_b hold hold_b t0 t1 t2 t3 vdd 0 drivers
Crun run 0 6p
Crunb run_b 0 6p
Chold hold 0 0.3p
Choldb hold_b 0 0.3p
Ct0 t0 0 0.1p
Ct1 t1 0 0.1p
Ct2 t2 0 0.1p
Ct3 t3 0 0.1p

.control
save v(run) v(run_b) v(hold) v(hold_b) v(t0) v(t1) v(t2) v(t3) v(fe) v(ready) v(en)
tran 0.05n 2000n 0 0.1n

* A check counts only when its pass condition holds, so a measure that failed or a vector that
* is missing counts as a failure.
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
let checks = 0
let passes = 0

* Each measure starts from a value that fails its check, because a failed measure leaves its
* vector unset or at an older value.

* held before the wake
let run_held = 1e9
meas tran run_held max v(run) from=150n to=300n
let hold_held = -1
meas tran hold_held min v(hold) from=150n to=300n
let checks = checks + 1
if run_held < low & hold_held > high
  let passes = passes + 1
else
  echo FAIL: run or hold not held before the wake
end

* wake: run, run_b and the holds within three periods of en
* The order of run and the holds on wake is the drivers' own open item at these loads, so it is
* printed here and not counted.
let run_up = -1
meas tran run_up when v(run)=$&half rise=1
let run_b_down = -1
meas tran run_b_down when v(run_b)=$&half fall=1
let hold_down = -1
meas tran hold_down when v(hold)=$&half fall=1
let hold_b_up = -1
meas tran hold_b_up when v(hold_b)=$&half rise=1
let latency = run_up - 301n
echo wake latency $&latency
let checks = checks + 2
if latency > 2 * period & latency < 3 * period + 20n
  let passes = passes + 1
else
  echo FAIL: run not two to three periods after en
end
if run_b_down > 301n + 2 * period & hold_down > 301n + 2 * period & hold_b_up > 301n + 2 * period & run_b_down < 301n + 3 * period + 20n & hold_down < 301n + 3 * period + 20n & hold_b_up < 301n + 3 * period + 20n
  let passes = passes + 1
else
  echo FAIL: run_b or a hold not two to three periods after en
end
let hold_after_run_ns = (hold_down - run_up) * 1e9
echo hold_after_run_ns = $&hold_after_run_ns

* trim code 5 through the active time, the change at 500 ns held back
let t0_low = -1
meas tran t0_low min v(t0) from=400n to=1200n
let t1_high = 1e9
meas tran t1_high max v(t1) from=400n to=1200n
let t2_low = -1
meas tran t2_low min v(t2) from=400n to=1200n
let t3_high = 1e9
meas tran t3_high max v(t3) from=400n to=1200n
let checks = checks + 1
if t0_low > high & t1_high < low & t2_low > high & t3_high < low
  let passes = passes + 1
else
  echo FAIL: trim code not 5 while active
end

* ready 24 periods after the drivers' enable
let fe_up = -1
meas tran fe_up when v(fe)=$&half rise=1
let ready_up = -1
meas tran ready_up when v(ready)=$&half rise=1
let ready_delay = ready_up - fe_up
let checks = checks + 1
if ready_delay > 24 * period - 1n & ready_delay < 24 * period + 1n
  let passes = passes + 1
else
  echo FAIL: ready not 24 periods after filter_en
end

* sleep: holds close before run falls, within three periods of en
let hold_up = -1
meas tran hold_up when v(hold)=$&half rise=1
let run_down = -1
meas tran run_down when v(run)=$&half fall=1
let sleep_latency = hold_up - 1201n
echo sleep latency $&sleep_latency
let checks = checks + 2
if sleep_latency > 2 * period & sleep_latency < 3 * period + 20n
  let passes = passes + 1
else
  echo FAIL: hold not two to three periods after en fell
end
if run_down > hold_up & hold_up > 0
  let passes = passes + 1
else
  echo FAIL: run fell before the holds closed
end

* the new code 10 after the sleep and through the next wake
let t0_after = 1e9
meas tran t0_after max v(t0) from=1400n to=2000n
let t1_after = -1
meas tran t1_after min v(t1) from=1400n to=2000n
let t2_after = 1e9
meas tran t2_after max v(t2) from=1400n to=2000n
let t3_after = -1
meas tran t3_after min v(t3) from=1400n to=2000n
let run_again = -1
meas tran run_again when v(run)=$&half rise=2
let checks = checks + 2
if t0_after < low & t1_after > high & t2_after < low & t3_after > high
  let passes = passes + 1
else
  echo FAIL: trim code not 10 after the sleep
end
if run_again > 1701n + 2 * period & run_again < 1701n + 3 * period + 20n
  let passes = passes + 1
else
  echo FAIL: no second wake within three periods
end

* supply_good falling: the holds close at once and run falls after them
let hold_cut = -1
meas tran hold_cut when v(hold)=$&half rise=2
let run_cut = -1
meas tran run_cut when v(run)=$&half fall=2
let cut_delay = hold_cut - 1851n
echo supply cut latency $&cut_delay
let checks = checks + 1
if hold_cut > 1851n & hold_cut < 1871n & run_cut > hold_cut
  let passes = passes + 1
else
  echo FAIL: holds not closed within 20 ns of supply_good falling, or run fell before them
end

let failures = checks - passes
echo failures = $&failures
.endc
.end
