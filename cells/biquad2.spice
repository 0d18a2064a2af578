* biquad2: high-frequency pole pair, 7.0 pF and 2.2 pF nodes, node 2 scaled down by half
.subckt biquad2 inp inn outp outn vcm vcm_hold vcmfb_hold vbn vbn_cm run run_b hold hold_b
+ t0 t1 t2 t3 cmo1 cmi1 cmo2 cmi2 vdd vss

* node 1 is the band-pass output, node 2 is x2p and x2n
* cmoN is the CMFB output of node N and cmiN the load gates that it drives; the filter ties
* each pair together, and the cmfb testbench breaks them apart.

* node 1 cells
XGI inp inn outp outn cmi1 vbn run run_b vdd vss gm_in
XGD outp outn outn outp cmi1 vbn run run_b vdd vss gm_damp2
* The forward cell is halved and the feedback doubled, so node 2 swings 1.2 times node 1 and
* not 2.4 times, with the same pole pair and capacitors.
XGB1 x2p x2n outn outp cmi1 vbn run run_b vdd vss gm_cell
XGB2 x2p x2n outn outp cmi1 vbn run run_b vdd vss gm_cell

* node 2 cell
XGF outp outn x2p x2n cmi2 vbn run run_b vdd vss gm_half

* common-mode loops
XC1 outp outn vcm cmo1 vcmfb_hold vbn_cm run run_b hold hold_b vdd vss cmfb_node1
XC2 x2p x2n vcm cmo2 vcmfb_hold vbn_cm run run_b hold hold_b vdd vss cmfb_node2

* capacitor banks
XK1 outp outn t0 t1 t2 t3 hold hold_b vcm_hold vdd vss capbank_b2n1
XK2 x2p x2n t0 t1 t2 t3 hold hold_b vcm_hold vdd vss capbank_b2n2

* estimated wire loads
XW1P outp vss cparasitic c=30f
XW1N outn vss cparasitic c=30f
XW2P x2p vss cparasitic c=20f
XW2N x2n vss cparasitic c=20f
XW3 cmi1 vss cparasitic c=40f
XW4 cmi2 vss cparasitic c=20f
.ends biquad2
