* trim code search: fc falls as the code rises, so a bisection over the 16 codes finds the two
* codes around 30 MHz in four AC runs (the first at the nominal code 7), and the nearer one stays set
.control
let lo = 0
let hi = 15
let fc_lo = 0
let fc_hi = 0
let gain_lo = 0
let gain_hi = 0
let fc_nominal = 0
let pass = 0
while pass < 6
  if pass < 4
    let code = floor((lo + hi)/2)
  else
    if pass = 4
      let code = lo
    else
      let code = hi
    end
  end
  let known = 0
  if pass = 4
    let known = fc_lo
  end
  if pass = 5
    let known = fc_hi
  end
  if known = 0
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
    if pass < 4
      if fc > 30e6
        let const.lo = code
        let const.fc_lo = fc
        let const.gain_lo = g30
      else
        let const.hi = code
        let const.fc_hi = fc
        let const.gain_hi = g30
      end
    else
      if pass = 4
        let const.fc_lo = fc
        let const.gain_lo = g30
      else
        let const.fc_hi = fc
        let const.gain_hi = g30
      end
    end
    destroy
  end
  let pass = pass + 1
end

* the nearer of the two codes
if abs(fc_lo - 30e6) < abs(fc_hi - 30e6)
  let best_code = lo
  let best_fc = fc_lo
  let best_gain = gain_lo
else
  let best_code = hi
  let best_fc = fc_hi
  let best_gain = gain_hi
end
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
