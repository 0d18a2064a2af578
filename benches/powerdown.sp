baffle-wake powerdown: vdd current in power-down and the held levels over a 40 us sleep
* The filter wakes through wake_ctrl, runs until en falls at 2 us, and sleeps for 40 us with the
* clock running. The held levels are set against the active operating point from 1.8 to 2 us.
* Each is the worst deviation from the moment the holds close (hold crossing half supply) to the end
* of the sleep, and in the DC power-down state, the operating point at the start, with the
* controller in reset and its trim latches at code 0. The same figure from 50 ns after the holds
* close is printed beside it for the datasheet, and from 100 ns for the hold follower's recovery. benches/powerdown_bench.py runs this deck and adds
* the controller's dvdd current from benches/wake_ctrl_sleep.sp; the bench held runs it alone for
* the held-level rows that do not need the current. Here the clock stops after
* 3 us, once the filter sleeps, because in d_cosim the controller draws no current and its edges
* would only add time steps to the 40 us sleep.
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0 rst_release=20n clock_cycles=96
.include benches/fixture_ctrl.inc
.csparam vdd_level={vdd}
Ven ens 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

.control
* active, then the sleep
save i(vdd) v(xf.hold) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n)
+ v(xf.xq2.x2p) v(xf.xq2.x2n) v(xf.cm11) v(xf.cm12) v(xf.cm21) v(xf.cm22) v(xf.vcm_hold) v(vcm)
* The step limit of 10 ns lets the quiet sleep run in long steps, while the truncation error keeps
* the sleep edge resolved: with a 2 ns limit the held level at fast read within 0.02 mV of this.
tran 2n 42u 0 10n

* DC power-down state, the first point
let held_dc = vector(12)
let k = 0
foreach node m1p m1n xq1.x2p xq1.x2n m2p m2n xq2.x2p xq2.x2n cm11 cm12 cm21 cm22
  let held_dc[k] = v(xf.{$node})[0]
  let k = k + 1
end
let vcm_hold_dc = v(xf.vcm_hold)[0]
let vcm_dc = v(vcm)[0]
echo "power-down state: vcm $&vcm_dc V, vcm_hold $&vcm_hold_dc V"
meas tran idd_filter avg i(vdd) from=41u to=42u
let idd_filter_ua = -idd_filter*1e6
echo "idd_filter_ua = $&idd_filter_ua"

* the held interval starts as the holds close
let half = vdd_level/2
meas tran hold_closed when v(xf.hold)=$&half rise=1 td=2u
let settled_from = hold_closed + 50n
let recovered_from = hold_closed + 100n
echo "holds closed $&hold_closed s, settled from $&settled_from s"

* integrating nodes against the active common mode of their pair
let worst = 0
let worst_settled = 0
let worst_recovered = 0
let worst_dc = 0
let k = 0
foreach pair m1 xq1.x2 m2 xq2.x2
  let cm = (v(xf.{$pair}p) + v(xf.{$pair}n))/2
  meas tran cm_active avg cm from=1.8u to=2u
  foreach side p n
    meas tran top max v(xf.{$pair}{$side}) from=$&hold_closed to=42u
    meas tran bottom min v(xf.{$pair}{$side}) from=$&hold_closed to=42u
    let error = abs(top - cm_active)
    if abs(bottom - cm_active) > error
      let error = abs(bottom - cm_active)
    end
    meas tran top max v(xf.{$pair}{$side}) from=$&settled_from to=42u
    meas tran bottom min v(xf.{$pair}{$side}) from=$&settled_from to=42u
    let error_settled = abs(top - cm_active)
    if abs(bottom - cm_active) > error_settled
      let error_settled = abs(bottom - cm_active)
    end
    meas tran top max v(xf.{$pair}{$side}) from=$&recovered_from to=42u
    meas tran bottom min v(xf.{$pair}{$side}) from=$&recovered_from to=42u
    let error_recovered = abs(top - cm_active)
    if abs(bottom - cm_active) > error_recovered
      let error_recovered = abs(bottom - cm_active)
    end
    let error_dc = abs(held_dc[k] - cm_active)
    let error_mv = error*1e3
    let error_settled_mv = error_settled*1e3
    let error_recovered_mv = error_recovered*1e3
    let error_dc_mv = error_dc*1e3
    echo "node $pair$side: active $&cm_active V, worst $&error_mv mV, from 50 ns $&error_settled_mv mV, from 100 ns $&error_recovered_mv mV, DC $&error_dc_mv mV"
    if error > worst
      let worst = error
    end
    if error_settled > worst_settled
      let worst_settled = error_settled
    end
    if error_recovered > worst_recovered
      let worst_recovered = error_recovered
    end
    if error_dc > worst_dc
      let worst_dc = error_dc
    end
    let k = k + 1
  end
end
let hold_sleep_mv = worst*1e3
let hold_dc_mv = worst_dc*1e3
echo "hold_sleep_mv = $&hold_sleep_mv"
echo "hold_dc_mv = $&hold_dc_mv"
if worst_dc > worst
  let worst = worst_dc
end
if worst_dc > worst_settled
  let worst_settled = worst_dc
end
if worst_dc > worst_recovered
  let worst_recovered = worst_dc
end
let hold_error_mv = worst*1e3
let hold_settled_mv = worst_settled*1e3
let hold_recovered_mv = worst_recovered*1e3
echo "hold_error_mv = $&hold_error_mv"
echo "hold_settled_mv = $&hold_settled_mv"
echo "hold_recovered_mv = $&hold_recovered_mv"

* held levels against the active common mode of their pair, for the datasheet's plot
let cm = (v(xf.m1p) + v(xf.m1n))/2
meas tran cm_m1 avg cm from=1.8u to=2u
let cm = (v(xf.xq1.x2p) + v(xf.xq1.x2n))/2
meas tran cm_x21 avg cm from=1.8u to=2u
let cm = (v(xf.m2p) + v(xf.m2n))/2
meas tran cm_m2 avg cm from=1.8u to=2u
let cm = (v(xf.xq2.x2p) + v(xf.xq2.x2n))/2
meas tran cm_x22 avg cm from=1.8u to=2u
let held_m1p = v(xf.m1p) - cm_m1
let held_m1n = v(xf.m1n) - cm_m1
let held_x21p = v(xf.xq1.x2p) - cm_x21
let held_x21n = v(xf.xq1.x2n) - cm_x21
let held_m2p = v(xf.m2p) - cm_m2
let held_m2n = v(xf.m2n) - cm_m2
let held_x22p = v(xf.xq2.x2p) - cm_x22
let held_x22n = v(xf.xq2.x2n) - cm_x22
wrdata held_out.txt held_m1p held_m1n held_x21p held_x21n held_m2p held_m2n held_x22p held_x22n v(xf.hold)

* CMFB gate lines against their active level
let worst = 0
let worst_dc = 0
foreach line cm11 cm12 cm21 cm22
  meas tran gate_active avg v(xf.$line) from=1.8u to=2u
  meas tran top max v(xf.$line) from=$&hold_closed to=42u
  meas tran bottom min v(xf.$line) from=$&hold_closed to=42u
  let error = abs(top - gate_active)
  if abs(bottom - gate_active) > error
    let error = abs(bottom - gate_active)
  end
  let error_dc = abs(held_dc[k] - gate_active)
  let error_mv = error*1e3
  let error_dc_mv = error_dc*1e3
  echo "line $line: active $&gate_active V, sleep $&bottom to $&top V, worst $&error_mv mV, DC $&error_dc_mv mV"
  if error > worst
    let worst = error
  end
  if error_dc > worst_dc
    let worst_dc = error_dc
  end
  let k = k + 1
end
if worst_dc > worst
  let worst = worst_dc
end
let vcmfb_hold_error_mv = worst*1e3
echo "vcmfb_hold_error_mv = $&vcmfb_hold_error_mv"
.endc
.end
