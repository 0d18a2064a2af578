baffle-wake gm_cell: Gm, output conductance and the phase of Gm at 30 MHz
* The outputs sit at vcm on voltage sources. A bench-only loop sets the load gates so that the
* outputs draw no common-mode current. It acts on the sum of both output currents only, and is
* clamped to the supply so that the solver cannot park the load gates far above vdd.
.param drive_in=0 drive_out=0

Vdd vdd 0 {vdd}
Bref 0 iref i=20u*(temper+273.15)/300.15
XBI iref vbn vbn_cm vbn_buf 0 bias
Vrun run 0 {vdd}
Vrunb run_b 0 0
Vcm vcm 0 {0.648*vdd}

* inputs and outputs at vcm, differential AC on demand
Vip inp vcm dc 0 ac {0.5*drive_in}
Vin inn vcm dc 0 ac {-0.5*drive_in}
Vop outp vcm dc 0 ac {0.5*drive_out}
Von outn vcm dc 0 ac {-0.5*drive_out}
Bcm vcmfb 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop) + i(Von))))

XG inp inn outp outn vcmfb vbn run run_b vdd 0 gm_cell

.control
* Gm, short-circuit differential output current over differential input
alterparam drive_in = 1
alterparam drive_out = 0
reset
ac dec 20 100k 100meg
let gm = i(vop) - i(von)
let gm_ms = abs(gm)*1e3
let gm_phase = 180/pi*cph(gm)
meas ac gm_low_ms find gm_ms at=1meg
meas ac gm_30_ms find gm_ms at=30meg
meas ac phase_low find gm_phase at=1meg
meas ac phase_30 find gm_phase at=30meg
let phase_lead_deg = phase_30 - phase_low
echo "gm_ms = $&gm_low_ms"
echo "gm_phase_lead_deg = $&phase_lead_deg"
set gmplot = $curplot

* output conductance per side, with the inputs at AC ground
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac dec 20 100k 100meg
let go = abs(i(vop))/0.5
let go_us = go*1e6
meas ac go_low_us find go_us at=1meg
let gm_over_go = {$gmplot}.gm_low_ms*1e3/go_low_us
echo "go_us = $&go_low_us"
echo "gm_over_go = $&gm_over_go"
.endc
.end
