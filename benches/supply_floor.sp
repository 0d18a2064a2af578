baffle-wake supply floor: lowest supply at which the 30 MHz gain stays within 1 dB of its level
* The trim search picks the code at the corner's supply, and that code stays while the supply steps
* down in 10 mV steps until the gain at 30 MHz leaves 1 dB of its value at the corner's supply.
* The reference current keeps its full value, as the chip's reference would.
.param amp=0 ftone=30meg b0=0 b1=0 b2=0 b3=0
.include benches/fixture.inc
Ven ens 0 {vdd}
.include benches/code_search.inc

* alterparam moves vdd and every .csparam made from it, so the corner's supply is copied once.
.csparam nominal={vdd}

* At most 40 steps, down to 0.4 V below the corner's supply.
.control
setplot const
let corner_v = nominal
let g_nominal = 0
let floor_v = corner_v
let step = 0
let searching = 1
while searching = 1
  let supply = corner_v - 0.01 * step
  alterparam vdd = $&supply
  reset
  ac lin 3 29.9meg 30.1meg
  let gain = db(v(outp) - v(outn))
  let g30 = gain[1]
  set gain_now = "$&g30"
  destroy
  setplot const
  let g30 = $gain_now
  if step = 0
    let g_nominal = g30
  end
  let change = g30 - g_nominal
  echo "supply $&supply V: gain $&g30 dB, $&change dB from the corner's supply"
  if abs(change) > 1
    let searching = 0
  else
    let floor_v = supply
  end
  let step = step + 1
  if step > 40
    let searching = 0
  end
end
echo "supply_floor_v = $&floor_v"
echo "supply_floor_gain_db = $&g_nominal"
.endc
.end
