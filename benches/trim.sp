baffle-wake trim: best code per corner, from an AC search over the 16 codes
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}
.include benches/code_search.inc

.control
* active common mode of every node pair against vcm, at the chosen code
op
let worst = 0
foreach pair m1 xq1.x2 m2 xq2.x2
  let error = (v(xf.{$pair}p) + v(xf.{$pair}n))/2 - v(vcm)
  let error_mv = error*1e3
  echo "node pair $pair: common mode $&error_mv mV from vcm"
  if abs(error) > worst
    let worst = abs(error)
  end
end
let cm_error_mv = worst*1e3
echo "cm_error_mv = $&cm_error_mv"
destroy

let fc_mhz = best_fc/1e6
let fc_untrimmed_mhz = fc_nominal/1e6
echo "fc_mhz = $&fc_mhz"
echo "fc_untrimmed_mhz = $&fc_untrimmed_mhz"
echo "gain_db = $&best_gain"

* -3 dB edges at the chosen code
ac dec 200 8meg 110meg
let gain = db(v(outp) - v(outn))
let level = vecmax(gain) - 3
meas ac edge_low when gain=$&level rise=1
meas ac edge_high when gain=$&level fall=last
let edge_low_mhz = edge_low/1e6
let edge_high_mhz = edge_high/1e6
echo "edge_low_mhz = $&edge_low_mhz"
echo "edge_high_mhz = $&edge_high_mhz"

* gain split between the filter core and the output buffer
let core = db(v(xf.m2p) - v(xf.m2n))
let output_buffer = db((v(outp) - v(outn))/(v(xf.m2p) - v(xf.m2n)))
meas ac core_db find core at=30meg
meas ac buffer_db find output_buffer at=30meg
.endc
.end
