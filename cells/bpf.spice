* bpf: the whole baffle-wake filter
.subckt bpf inp inn outp outn en trim0 trim1 trim2 trim3 iref vcm vdd vss

* bias and holds
XBI iref vbn vbn_cm vbn_buf vss bias
XHO vcm vcm_hold vcm_hold vcmfb_hold vbn_cm run hold vdd vss hold
XDR en trim0 trim1 trim2 trim3 run run_b hold hold_b t0 t1 t2 t3 vdd vss drivers

* filter
XQ1 inp inn m1p m1n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm11 cm11 cm12 cm12 vdd vss biquad1
XQ2 m1p m1n m2p m2n vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b t0 t1 t2 t3
+ cm21 cm21 cm22 cm22 vdd vss biquad2

* output
XBU m2p m2n outp outn vbn_buf run_b vdd vss buffer

* estimated wire loads
XWR run vss cparasitic c=200f
XWRB run_b vss cparasitic c=200f
XWH hold vss cparasitic c=100f
XWHB hold_b vss cparasitic c=100f
XWV vcm_hold vss cparasitic c=100f
XWB vbn vss cparasitic c=100f
.ends bpf
