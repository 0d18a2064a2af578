* trim code search: AC over the 16 codes, leaves the circuit at the code nearest 30 MHz
.control
let best_error = 1e30
let best_code = -1
let best_fc = 0
let best_gain = 0
let fc_nominal = 0
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  ac dec 100 8meg 110meg
  let gain = db(v(outp) - v(outn))
  let peak = vecmax(gain)
  let level = peak - 3
  meas ac flo when gain=$&level rise=1
  meas ac fhi when gain=$&level fall=last
  meas ac g30 find gain at=30meg
  let fc = sqrt(flo*fhi)
  echo "code $&code: fc $&fc Hz, gain $&g30 dB"
  if code = 7
    let const.fc_nominal = fc
  end
  if abs(fc - 30e6) < const.best_error
    let const.best_error = abs(fc - 30e6)
    let const.best_code = code
    let const.best_fc = fc
    let const.best_gain = g30
  end
  destroy
  let code = code + 1
end

* leave the best code in place
let bit0 = best_code - 2*floor(best_code/2)
let bit1 = floor(best_code/2) - 2*floor(best_code/4)
let bit2 = floor(best_code/4) - 2*floor(best_code/8)
let bit3 = floor(best_code/8)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
reset
echo "best_code = $&best_code"
.endc
