baffle-wake hold: recovery of the held nodes from a +0.15 V kick in power-down
* From the DC power-down state, a bench switch ties vcm_hold and with it every held node to
* vcm + 0.15 V for 1 us, then opens. The figure is the time from the release until every node
* pair is back within 10 mV of its level before the kick.
.param amp=0 ftone=30meg b0=1 b1=1 b2=1 b3=0
.include benches/fixture.inc
Ven ens 0 0

Bkick kick 0 v=v(vcm) + 0.15
Skick kick xf.vcm_hold press 0 kickswitch
Vpress press 0 pwl(0 0 1u 0 1.001u 1 2u 1 2.001u 0)
.model kickswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

.control
save v(xf.m1p) v(xf.xq1.x2p) v(xf.m2p) v(xf.xq2.x2p) v(xf.vcm_hold)
tran 10n 120u 0 50n
let worst = 0
foreach node m1p xq1.x2p m2p xq2.x2p
  meas tran before avg v(xf.$node) from=0.5u to=1u
  let error = abs(v(xf.$node) - before)
  meas tran back when error=0.01 fall=last
  let recovery = back - 2u
  if recovery > worst
    let worst = recovery
  end
end
let recovery_us = worst*1e6
echo "recovery_us = $&recovery_us"
.endc
.end
