* bpf_model: behavioural baffle-wake filter on the Verilog-A blocks, ports as bpf
* The model cards (gm_cell_m, gm_in_m, gm_half_m, gm_damp1_m, gm_damp2_m, b1n1_m, b1n2_m, b2n1_m,
* b2n2_m, buffer_m, wake_m) and the bias line's parameters (cline, gline and the couplings
* kout_p, kout_n, kx2_p, kx2_n of biquad1's nodes) come from the fit at each corner.

.subckt biquad1_model inp inn outp outn ref t0 t1 t2 t3 act hold line vdd vss
* node 1 cells
NGI inp inn outp outn ref act line gm_in_m
NGD outp outn outn outp ref act line gm_damp1_m
NGB x2p x2n outn outp ref act line gm_cell_m
* node 2 cell
NGF outp outn x2p x2n ref act line gm_cell_m
* the drawn block's wiring from its nodes to the bias line
CLOP outp line {kout_p}
CLON outn line {kout_n}
CLXP x2p line {kx2_p}
CLXN x2n line {kx2_n}
* nodes
NK1 outp outn ref t0 t1 t2 t3 hold vdd vss b1n1_m
NK2 x2p x2n ref t0 t1 t2 t3 hold vdd vss b1n2_m
.ends biquad1_model

.subckt biquad2_model inp inn outp outn ref t0 t1 t2 t3 act hold line vdd vss
* node 1 cells
NGI inp inn outp outn ref act line gm_in_m
NGD outp outn outn outp ref act line gm_damp2_m
NGB1 x2p x2n outn outp ref act line gm_cell_m
NGB2 x2p x2n outn outp ref act line gm_cell_m
* node 2 cell
NGF outp outn x2p x2n ref act line gm_half_m
* nodes
NK1 outp outn ref t0 t1 t2 t3 hold vdd vss b2n1_m
NK2 x2p x2n ref t0 t1 t2 t3 hold vdd vss b2n2_m
.ends biquad2_model

.subckt bpf_model inp inn outp outn en trim0 trim1 trim2 trim3 iref vcm vdd vss
NWA en iref vcm vdd vss act hold wake_m
XQ1 inp inn m1p m1n vcm trim0 trim1 trim2 trim3 act hold line vdd vss biquad1_model
XQ2 m1p m1n m2p m2n vcm trim0 trim1 trim2 trim3 act hold line vdd vss biquad2_model
* ripple on the tails' bias line, about its own level
CLINE line vss {cline}
RLINE line vss {1/gline}
NBU m2p m2n outp outn vcm act vss buffer_m
.ends bpf_model
