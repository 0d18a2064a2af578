baffle-wake powerdown: supply current in power-down and the held levels over a 40 us sleep
* Active first, so that the held levels can be set against the active operating point, then en
* falls at 400 ns and the filter sleeps for 40 us. Each held level is the worst deviation from
* 50 ns after en falls to the end of the sleep, and in the DC power-down state (pd = 1).
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0 pd=0
.include benches/fixture.inc
Ven ens 0 pwl(0 {vdd*(1-pd)} 400n {vdd*(1-pd)} 401n 0)

.control
* DC power-down state
alterparam pd = 1
reset
op
let held_dc = vector(12)
let k = 0
foreach node m1p m1n xq1.x2p xq1.x2n m2p m2n xq2.x2p xq2.x2n cm11 cm12 cm21 cm22
  let held_dc[k] = v(xf.{$node})
  let k = k + 1
end
let vcmfb_hold_dc = v(xf.vcmfb_hold)
let vcm_hold_dc = v(xf.vcm_hold)
let vcm_dc = v(vcm)
echo "power-down state: vcm $&vcm_dc V, vcm_hold $&vcm_hold_dc V, vcmfb_hold $&vcmfb_hold_dc V"
set dcplot = $curplot
alterparam pd = 0
reset

* active, then the sleep
save i(vdd) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n)
+ v(xf.xq2.x2p) v(xf.xq2.x2n) v(xf.cm11) v(xf.cm12) v(xf.cm21) v(xf.cm22) v(xf.vcm_hold) v(vcm)
tran 2n 40.4u
meas tran idd avg i(vdd) from=39.4u to=40.4u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* integrating nodes against the active common mode of their pair
let worst = 0
let worst_dc = 0
let k = 0
foreach pair m1 xq1.x2 m2 xq2.x2
  let cm = (v(xf.{$pair}p) + v(xf.{$pair}n))/2
  meas tran cm_active avg cm from=300n to=400n
  foreach side p n
    meas tran top max v(xf.{$pair}{$side}) from=450n to=40.4u
    meas tran bottom min v(xf.{$pair}{$side}) from=450n to=40.4u
    let error = abs(top - cm_active)
    if abs(bottom - cm_active) > error
      let error = abs(bottom - cm_active)
    end
    let error_dc = abs({$dcplot}.held_dc[k] - cm_active)
    let error_mv = error*1e3
    let error_dc_mv = error_dc*1e3
    echo "node $pair$side: active $&cm_active V, sleep $&bottom to $&top V, worst $&error_mv mV, DC $&error_dc_mv mV"
    if error > worst
      let worst = error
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
let hold_error_mv = worst*1e3
echo "hold_error_mv = $&hold_error_mv"

* held levels against the active common mode of their pair, for the datasheet's plot
let cm = (v(xf.m1p) + v(xf.m1n))/2
meas tran cm_m1 avg cm from=300n to=400n
let cm = (v(xf.xq1.x2p) + v(xf.xq1.x2n))/2
meas tran cm_x21 avg cm from=300n to=400n
let cm = (v(xf.m2p) + v(xf.m2n))/2
meas tran cm_m2 avg cm from=300n to=400n
let cm = (v(xf.xq2.x2p) + v(xf.xq2.x2n))/2
meas tran cm_x22 avg cm from=300n to=400n
let held_m1p = v(xf.m1p) - cm_m1
let held_m1n = v(xf.m1n) - cm_m1
let held_x21p = v(xf.xq1.x2p) - cm_x21
let held_x21n = v(xf.xq1.x2n) - cm_x21
let held_m2p = v(xf.m2p) - cm_m2
let held_m2n = v(xf.m2n) - cm_m2
let held_x22p = v(xf.xq2.x2p) - cm_x22
let held_x22n = v(xf.xq2.x2n) - cm_x22
wrdata held_out.txt held_m1p held_m1n held_x21p held_x21n held_m2p held_m2n held_x22p held_x22n

* CMFB gate lines against their active level
let worst = 0
let worst_dc = 0
foreach line cm11 cm12 cm21 cm22
  meas tran gate_active avg v(xf.$line) from=300n to=400n
  meas tran top max v(xf.$line) from=450n to=40.4u
  meas tran bottom min v(xf.$line) from=450n to=40.4u
  let error = abs(top - gate_active)
  if abs(bottom - gate_active) > error
    let error = abs(bottom - gate_active)
  end
  let error_dc = abs({$dcplot}.held_dc[k] - gate_active)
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
