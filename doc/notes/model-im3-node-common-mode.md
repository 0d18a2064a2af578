# Verilog-A model: the node pairs' common mode and the model's tolerances set the in-band IM3

After the input cells were resized, the transistors' in-band IM3 fell from about -56 to -61.8 dBc
at typical, and the model bench's row `model_im3` read +3.34 dB (model -58.49 against -61.83 dBc,
`signoff sim signoff/baffle_wake.toml model --corner typical --samples 0 -j 1` on commit c81b190,
biquad1 extracted, the rest schematic). The uses deck's product currents of the transistor cells,
summed through the filter, gave -60.21 and -59.61 dBc, 2.3 dB above the whole transistor filter
(-62.56 and -61.83 dBc at 27 and 33 MHz). Two faults were found, one in the uses deck and one in
the model's own two-tone run.

## Common mode of the node pairs

The uses deck hung every cell's input and output sources from vcm, so the node pairs had no common
mode of their own. In the filter, the cells' even-order common-mode currents move each pair's
common mode at the beat (2 MHz) and at the sums of the tones (58 to 62 MHz), by 0.2 to 0.5 mV, and
the pair's drains carry it into the differential products. Summed over eight cells whose products
cancel down to about 8 dB below the sum of their sizes, this is enough to move the result by 2 dB.

It was found with a copy of the model bench's transistor two-tone deck (not committed, netlists of
commit c81b190, typical). A bench-only common-mode capacitance of 10 nF on every internal node
pair, made of controlled sources so that it carries no differential current, raised the products
from -62.56 and -61.83 dBc to -60.83 and -60.40 dBc, close to the cells' sum. The clamp of 10 mS in
the earlier runs (Records on the model, Two-tone IM3) did not show this, because at 60 MHz the 11 pF of a
node already has 4 mS. A B source with ddt() for the same capacitance stopped on timestep too
small.

The fix is in the uses deck. Every node pair of the filter has a centre node from which hang the
node's own phasor sources, with the CMFB sense, the bank at code 7 and the wiring on them (and the
buffer on the first node of biquad2). Every transistor cell's sources hang from the centres of its
input and output nodes, its load gates take the CMFB of the node that it drives, and the second
feedback cell of biquad2 stands beside the first. The model's cells still hang from vcm, since
the model has no common mode. With this the transistor cells' sum is -62.17 and -60.80 dBc, within
0.4 and 1.0 dB of the whole filter, and the row read +2.05 dB (model -61.04 and -59.78 dBc, commit
b465c7c).

## Tolerances of the model's two-tone run

The model fixture keeps only the header's `.param` and `.temp` lines, so the model's decks ran at
ngspice's defaults (trapezoidal, reltol 1e-3). The model's products 60 dB under its tones read
high there. On the cards of the run on commit b465c7c, its two-tone deck gave -61.04 and -59.78
dBc as in the bench, -61.95 and -60.34 dBc at reltol 1e-5, -61.93 and -60.30 dBc at
reltol 1e-6, also with half the step, and -61.75 and -60.20 dBc at a fifth of the step. The
model's cells at their uses, summed through the model's own transfers and driven with its own
phasors, give -62.03 and -60.38 dBc, so once converged the model's filter is its cells' sum. The
transistor two-tone deck reads the same to 0.01 dB at reltol 1e-5 or half the step, and the model's
THD moved by less than 0.01 dB. The model's decks now run at gear, reltol 1e-6, abstol 1e-15 and
vntol 1e-9, which costs about 2 s. The records' two-tone level sweep has run at these
tolerances all along, and on the cards of commit cfc497f it reads the bench's figure within
0.01 dB (Records on the model, Two-tone IM3).

## Weighing the uses at the output

With both fixes the row read +1.53 dB (model -61.93 and -60.30 dBc, commit 070c3cc). The model's
cells at their uses then summed to -62.04 and -60.51 dBc against the transistor cells' -62.17 and
-60.80 dBc. The fit of gm_cell over its three uses leaves 16% of their excess, and it had taken
every use alike, although the feedback cells' nodes reach the output far more strongly than the
forward cell's. The fit now weighs each product by the size of the whole filter's transfer from
the cell's output node to the output, times the number of cells at the use. The row reads +0.94
dB (model -62.50 and -60.89 dBc, commit cfc497f), and the THD error moved from +0.03, +1.56 and
-1.75 dB to -0.23, +1.98 and -1.46 dB at typical, slow and fast.

## What is left


With biquad1 extracted, the transistor cells' sum still reads 0.4 and 1.0 dB above the whole
filter. With every block as its schematic the gap is 0.2 and 0.5 dB (transistor filter -60.06 and
-59.22 dBc, cells' sum -59.88 and -58.68 dBc, the bench with `--schematic` on commit b465c7c), so
about half of it is the wiring on the cells' inner nets in the drawn biquad1, which the cell runs
do not see, as for the lower band edge (Verilog-A model, Agreement). Holding the tails' bias line
vbn with 100 nF lowered the transistor filter's products by 1.1 dB (-63.68 and -62.95 dBc, the
same copy of the deck). The uses deck gives its cells the same shared bias line, so this part is
in the fit. The runs and their figures are in the Records on the model (Two-tone IM3).
