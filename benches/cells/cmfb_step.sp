baffle-wake cmfb: common-mode error of the four node pairs, and their settling after a vcm step
* The active state gives each pair's common mode against vcm. Then a 20 mV step reaches
* vcm through 1 nF, which the divider discharges only over about 0.7 ms, and the figure is the
* time from the step until every pair's common mode stays within 5% of the step.
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}

Vstep step 0 pwl(0 0 30u 0 30.001u 0.02)
Cstep step vcm 1n ic={-24/37*vdd}

.control
* The run starts from zero (uic) and not from an operating point, because at slow that comes from
* the transient fallback and leaves the common mode moving for microseconds. The step comes 30 us
* later, when the vcm divider has settled. The coupling capacitor starts charged to vcm.
save v(vcm) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n) v(xf.xq2.x2p) v(xf.xq2.x2n)
tran 2n 31.2u 0 2n uic
let worst_error = 0
let worst_settle = 0
foreach pair m1 xq1.x2 m2 xq2.x2
  let cm = (v(xf.{$pair}p) + v(xf.{$pair}n))/2 - v(vcm)
  meas tran cm_error avg cm from=29.5u to=30u
  let cm_error_mv = cm_error*1e3
  echo "pair $pair: common mode $&cm_error_mv mV from vcm"
  if abs(cm_error) > abs(worst_error)
    let worst_error = cm_error
  end
  let outside = (abs(cm - cm_error) gt 0.001) * (time gt 30.001u)
  let settle = vecmax(outside*time) - 30.001u
  if settle > worst_settle
    let worst_settle = settle
  end
end
let cm_error_mv = worst_error*1e3
let settle_ns = worst_settle*1e9
echo "cm_error_mv = $&cm_error_mv"
echo "cmfb_settle_ns = $&settle_ns"
* a pair still outside at the end of the run reads as the whole 1.2 us window

.endc
.end
