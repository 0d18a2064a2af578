baffle-wake supply detector estimate: gate-source voltage of the trip device at a PTAT current
* A supply detector of the IP's own would compare a divided vdd with the gate-source voltage of
* an NMOS that carries a share of iref, so its trip point moves with that voltage. The deck is run
* with a corner's model lines in front (see the design note on ready during a power-on).
XM g g 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Bbias 0 g i=1u*(temper+273.15)/300.15
.control
op
let vgs_mv = v(g) * 1e3
echo "detector_vgs_mv = $&vgs_mv"
.endc
.end
