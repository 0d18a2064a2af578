baffle-wake gm_cell: Gm compression over 400 mVpp differential input, and the tails' Vds
* Outputs and load gates are held as in gm_cell_ac. Vip sweeps half the differential input and
* Ein mirrors it on inn. gm_error_pct is the worst incremental Gm over +-200 mV against Gm at zero.
* The tail margin is Vds less the model's Vdsat, so a negative figure is inside triode.

Vdd vdd 0 {vdd}
Bref 0 iref i=20u*(temper+273.15)/300.15
XBI iref vbn vbn_cm vbn_buf 0 bias
Vrun run 0 {vdd}
Vrunb run_b 0 0
Vcm vcm 0 {0.648*vdd}

Vip inp vcm dc 0
Ein inn vcm vcm inp 1
Vop outp vcm dc 0
Von outn vcm dc 0
Bcm vcmfb 0 v=max(0, min({vdd}, 0.45*{vdd} + 1e5*(i(Vop) + i(Von))))

XG inp inn outp outn vcmfb vbn run run_b vdd 0 gm_cell

.control
save all @n.xg.xmtp.nsg13_lv_nmos[vdss] @n.xg.xmtn.nsg13_lv_nmos[vdss]
dc Vip -0.1 0.1 0.0025
let vdiff = 2*v(inp, vcm)
let iout = i(vop) - i(von)
let gm = deriv(iout)/deriv(vdiff)
meas dc gm0 find gm at=0
let gm0_ms = abs(gm0)*1e3
echo "gm0_ms = $&gm0_ms"

* chord error at the ends and the worst incremental error over the range
meas dc i_top find iout at=0.1
meas dc i_bottom find iout at=-0.1
let chord_top = abs(i_top/0.2/gm0 - 1)*100
let chord_bottom = abs(i_bottom/(-0.2)/gm0 - 1)*100
let gm_chord_error_pct = chord_top
if chord_bottom > chord_top
  let gm_chord_error_pct = chord_bottom
end
let deviation = abs(gm/gm0 - 1)*100
let gm_error_pct = vecmax(deviation)
echo "gm_chord_error_pct = $&gm_chord_error_pct"
echo "gm_error_pct = $&gm_error_pct"

* tails' Vds against Vdsat, at rest and at the signal peaks of +-80 mV a side
let margin_p = v(xg.tp) - @n.xg.xmtp.nsg13_lv_nmos[vdss]
let margin_n = v(xg.tn) - @n.xg.xmtn.nsg13_lv_nmos[vdss]
meas dc rest find margin_p at=0
meas dc peak_pp find margin_p at=0.08
meas dc peak_pn find margin_p at=-0.08
meas dc peak_np find margin_n at=0.08
meas dc peak_nn find margin_n at=-0.08
let tail_margin_rest_mv = rest*1e3
let tail_margin_peak_mv = min(min(peak_pp, peak_pn), min(peak_np, peak_nn))*1e3
echo "tail_margin_rest_mv = $&tail_margin_rest_mv"
echo "tail_margin_peak_mv = $&tail_margin_peak_mv"
.endc
.end
