baffle-wake powerdown: supply current in power-down and the held levels
* Active first, so that the held levels can be set against the active operating point, then
* en falls at 400 ns and the current is averaged once the leakage has settled.
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 pwl(0 {vdd} 400n {vdd} 401n 0)

.control
save i(vdd) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n)
+ v(xf.xq2.x2p) v(xf.xq2.x2n) v(xf.cm11) v(xf.cm12) v(xf.cm21) v(xf.cm22) v(xf.vcmfb_hold)
+ v(xf.vcm_hold) v(vcm)
tran 2n 6u
meas tran idd avg i(vdd) from=5u to=6u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* active common mode of each node pair and the level each side holds in power-down
let worst = 0
foreach node m1 xq1.x2 m2 xq2.x2
  let cm = (v(xf.{$node}p) + v(xf.{$node}n))/2
  meas tran cm_active avg cm from=300n to=400n
  meas tran held_p find v(xf.{$node}p) at=6u
  meas tran held_n find v(xf.{$node}n) at=6u
  let error_p = abs(held_p - cm_active)
  let error_n = abs(held_n - cm_active)
  if error_p > worst
    let worst = error_p
  end
  if error_n > worst
    let worst = error_n
  end
  echo "node $node: active common mode $&cm_active V, held $&held_p V and $&held_n V"
end
let hold_error_mv = worst*1e3
echo "hold_error_mv = $&hold_error_mv"

* active CMFB gate lines against the replica level that holds them
let worst = 0
foreach line cm11 cm12 cm21 cm22
  meas tran gate_active avg v(xf.$line) from=300n to=400n
  meas tran gate_held find v(xf.vcmfb_hold) at=6u
  let error = abs(gate_held - gate_active)
  if error > worst
    let worst = error
  end
  echo "line $line: active $&gate_active V, held $&gate_held V"
end
let vcmfb_hold_error_mv = worst*1e3
echo "vcmfb_hold_error_mv = $&vcmfb_hold_error_mv"
.endc
.end
