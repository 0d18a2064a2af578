# biquad1 layout: the extracted wiring lowered fc and gain

The first extraction of biquad1 put 570 and 590 fF of wiring on outp and outn, 140 fF of it
between the two, where the schematic had estimated 30 fF a side. The outp and outn tracks ran
side by side in every channel, and their spines were neighbours over the whole height of the
block. Coupling between the two sides of a differential node counts twice, so the node 1 poles
dropped by about 2% and node 2 (x2p, x2n) by about 3%.

Two changes fixed it. The layout script now puts the p and n tracks of each pair at opposite
edges of their channel and runs each pair of spines either side of a supply or vcm spine, which
brought the coupling down to 37 fF and the totals to 462 and 403 fF. The remaining wiring went
into `c_other_ff` of b1n1 and b1n2 in design/node_loads.json (540 and 350 fF), so the fixed
capacitors shrink by the same amount. With the extracted biquad1 in the filter the trim bench at
typical read fc 28.96 MHz at code 7 and -1.02 dB at the chosen code before the update, and
29.80 MHz and -0.32 dB at code 7 after it.
