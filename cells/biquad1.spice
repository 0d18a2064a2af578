* biquad1: low-frequency pole pair, 12.7 pF and 4.0 pF nodes
.subckt biquad1 inp inn outp outn vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b
+ t0 t1 t2 t3 cmo1 cmi1 cmo2 cmi2 vdd vss

* node 1 is the band-pass output, node 2 is x2p and x2n
* cmoN is the CMFB output of node N and cmiN the load gates that it drives; the filter ties
* each pair together, and the cmfb testbench breaks them apart.

* node 1 cells
XGI inp inn outp outn cmi1 vbn run run_b vdd vss gm_in
XGD outp outn outn outp cmi1 vbn run run_b vdd vss gm_damp1
XGB x2p x2n outn outp cmi1 vbn run run_b vdd vss gm_cell

* node 2 cell
XGF outp outn x2p x2n cmi2 vbn run run_b vdd vss gm_cell

* common-mode loops
XC1 outp outn vcm cmo1 vcmfb_hold vbn_cm run run_b hold hold_b vdd vss cmfb_node1
XC2 x2p x2n vcm cmo2 vcmfb_hold vbn_cm run run_b hold hold_b vdd vss cmfb_node2

* capacitor banks
XK1 outp outn t0 t1 t2 t3 hold hold_b vcm_hold vdd vss capbank_b1n1
XK2 x2p x2n t0 t1 t2 t3 hold hold_b vcm_hold vdd vss capbank_b1n2

.ends biquad1
