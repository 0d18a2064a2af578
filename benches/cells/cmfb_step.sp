baffle-wake cmfb: common-mode error of the four node pairs, and their settling after a vcm step
* The active operating point gives each pair's common mode against vcm. Then a 20 mV step reaches
* vcm through 1 nF, which the divider discharges only over about 0.7 ms, and the figure is the
* time from the step until every pair's common mode stays within 5% of the step.
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}

Vstep step 0 pwl(0 0 5u 0 5.001u 0.02)
Cstep step vcm 1n

.control
* Where the operating point falls back to a transient one (slow, 125 C), ramp the supply over 1 us
* in 0.5 ns steps, as the thd bench does, and start the step 5 us later still, so that the vcm
* divider has settled.
optran 1 1 1 0.5n 10u 1u
save v(vcm) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n) v(xf.xq2.x2p) v(xf.xq2.x2n)
tran 1n 6u 0 1n
let worst_error = 0
let worst_settle = 0
foreach pair m1 xq1.x2 m2 xq2.x2
  let cm = (v(xf.{$pair}p) + v(xf.{$pair}n))/2 - v(vcm)
  meas tran cm_error avg cm from=4.5u to=5u
  let cm_error_mv = cm_error*1e3
  echo "pair $pair: common mode $&cm_error_mv mV from vcm"
  if abs(cm_error) > abs(worst_error)
    let worst_error = cm_error
  end
  let follow = abs(cm - cm_error)
  meas tran settled when follow=0.001 fall=last from=5.001u
  let settle = settled - 5.001u
  if settle > worst_settle
    let worst_settle = settle
  end
end
let cm_error_mv = worst_error*1e3
let settle_ns = worst_settle*1e9
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_settle_ns = $&settle_ns"
.endc
.end
