baffle-wake thd: output distortion at 200 mVpp differential and 30 MHz, trimmed code
* level is the differential output swing in Vpp, 0.2 for the rows
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0 level=0.2
.csparam level={level}
.include benches/fixture.inc
Ven ens 0 {vdd}
.include benches/code_search.inc

.control
* drive for the output level, from the gain at the chosen code
let drive = level/10^(best_gain/20)
alterparam amp = $&drive
reset

* At slow process, 1.08 V and 125 C the operating point still needs ngspice's transient fallback.
* It runs with the tone on, so it must take steps short enough for 30 MHz, ramp the supply, and
* last long enough for the vcm divider to settle (a 2 us fallback read 4.3% THD at that crossing).
optran 1 1 1 0.5n 10u 1u
save v(outp) v(outn) v(xf.m1p) v(xf.m1n) v(xf.xq1.x2p) v(xf.xq1.x2n) v(xf.m2p) v(xf.m2n)
+ v(xf.xq2.x2p) v(xf.xq2.x2n) v(inp) v(inn)
tran 0.1n 700n 0 0.1n
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
echo "drive_mvpp = $&drive"

* peak-to-peak swing of every node pair over the last ten periods
foreach node m1 xq1.x2 m2 xq2.x2
  let swing = v(xf.{$node}p) - v(xf.{$node}n)
  meas tran top max swing from=366.67n to=700n
  meas tran bottom min swing from=366.67n to=700n
  let swing_mvpp = (top - bottom)*1e3
  echo "swing of $node: $&swing_mvpp mVpp"
end
.endc
.end
