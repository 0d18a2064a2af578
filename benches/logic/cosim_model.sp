baffle-wake logic: wake_ctrl in d_cosim driving the Verilog-A filter model
* The run script replaces @CORNER@ (signoff's header of the corner), @CARDS@ (the model
* cards fitted at that corner), @MODEL@ and @VVP@, and runs the deck in its own folder.
.include @CORNER@
.include @CARDS@
.include @MODEL@

.param period=31.25n
.csparam period={period}
.csparam supply={dvdd}
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Bref 0 iref i=20u*(temper+273.15)/300.15

* 100 mVpp differential tone at 30 MHz from 25 ohm a side, at the filter's own common mode
Ecm cm 0 vcm 0 1
Vsp sp cm sin(0 25m 30meg)
Vsn sn cm sin(0 -25m 30meg)
Rsp sp inp 25
Rsn sn inn 25

* 32 MHz system clock, 0.2 ns edges through 200 ohm
Vclk clks 0 pulse(0 {dvdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clks clk 200
Cclk clk 0 50f

* pins, 1 ns edges: reset until 100 ns, code 7, wake at 300 ns, sleep at 2300 ns, wake at 3300 ns
Vrst rst 0 pwl(0 0 100n 0 101n {dvdd})
Ven en 0 pwl(0 0 300n 0 301n {dvdd} 2300n {dvdd} 2301n 0 3300n 0 3301n {dvdd})
Vtrim0 trim0 0 {dvdd}
Vtrim1 trim1 0 {dvdd}
Vtrim2 trim2 0 {dvdd}
Vtrim3 trim3 0 0
Vsgs sgs 0 {dvdd}
Rsg sgs sg 1k

* controller
Apins [sg trim3 trim2 trim1 trim0 en rst clk] [d_sg d_trim3 d_trim2 d_trim1 d_trim0 d_en d_rst d_clk] pin_bridge
.model pin_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
Actrl [d_sg d_trim3 d_trim2 d_trim1 d_trim0 d_en d_rst d_clk] [d_ready d_ft3 d_ft2 d_ft1 d_ft0 d_fe] wake_ctrl_model
.model wake_ctrl_model d_cosim simulation="ivlng" sim_args=["@VVP@"]

* outputs as in the drivers run: 20 ps behind 1.8 kohm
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

* filter model, 2 pF a side
XF inp inn outp outn fe ft0 ft1 ft2 ft3 iref vcm vdd 0 bpf_model
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(ready)
tran 0.1n 4500n 0 0.2n
let vout = v(outp) - v(outn)
let half = 0.5 * supply
let cycle = 1/30e6
let checks = 0
let passes = 0

* settled amplitude at the end of each active time
let final1 = 0
meas tran final1 pp vout from=1900n to=2200n
let final2 = 0
meas tran final2 pp vout from=4100n to=4450n

* Each wake: from the rise of ready to the end of its active time, every period's peak-to-peak
* output stays within 1 dB of the settled amplitude.
let wake = 1
while wake < 3
  let ready_up = 1e9
  meas tran ready_up when v(ready)=$&half rise=$&wake
  if wake = 1
    let final = final1
    let stop = 2300n
  else
    let final = final2
    let stop = 4450n
  end
  let low = final * 10^(-1/20)
  let high = final * 10^(1/20)
  let worst_low = 1e9
  let worst_high = 0
  let start = ready_up
  while start + cycle < stop
    let finish = start + cycle
    let swing = 0
    meas tran swing pp vout from=$&start to=$&finish
    if swing < worst_low
      let worst_low = swing
    end
    if swing > worst_high
      let worst_high = swing
    end
    let start = finish
  end
  let checks = checks + 1
  if final > 0.05 & ready_up < stop & worst_low > low & worst_high < high
    let passes = passes + 1
  else
    echo FAIL: wake $&wake, ready at $&ready_up s, envelope $&worst_low to $&worst_high V against $&final V
  end
  echo "wake $&wake: ready at $&ready_up s, envelope $&worst_low to $&worst_high V, settled $&final V"
  let wake = wake + 1
end

* asleep: ready low and the output quiet from 300 ns after en falls until the second wake
let ready_asleep = 1e9
meas tran ready_asleep max v(ready) from=2400n to=3300n
let quiet = 1e9
meas tran quiet pp vout from=2600n to=3300n
let checks = checks + 1
if ready_asleep < half & quiet < 0.1 * final1
  let passes = passes + 1
else
  echo FAIL: asleep, ready reached $&ready_asleep V and the output swung $&quiet V
end

let failures = checks - passes
echo "failures = $&failures"
.endc
.end
