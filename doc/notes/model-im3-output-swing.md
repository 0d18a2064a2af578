# Verilog-A model: the cells' output swing set the in-band IM3

With the cubic terms fitted from tones at 30 MHz, the model's THD agreed with the transistors'
within 0.7 dB at every corner, but its two-tone IM3 at 27 and 33 MHz read about 10.5 dB low at
typical (-66.5 against -56.0 dBc at -22 dBV out per tone). The products at 87 and 89 MHz agreed
within 1 dB.

The first suspects were the slow states that the model lacks, because the tones' beat of 2 MHz
lies inside the bandwidth of the CMFB loops, the tails' bias line and vcm. They were ruled out in
three ways. Clamping every node pair's common mode and holding vbn with a large capacitor left
the products as they were (earlier runs, model records). The transistors' IM3 rises with the
tone spacing, from -58.2 dBc at 0.5 MHz to -56.0 at 2 MHz and -51.2 at 8 MHz, where a slow state
would give the opposite. And the cells alone, driven at their inputs and outputs with the
filter's own two-tone phasors, reproduce the filter's products when their product currents are
summed through the filter's transfer from each node to the output: -56.9 and -54.3 dBc on
transistor cells against -58.6 and -54.5 dBc from the whole schematic filter.

The cause is each cell's own curvature, with its output swing. A cell driven at its input alone
or at its output alone gives the model's products within 1 dB, which is how the fit had been
checked. Driven at both, as in the filter, the feedback cells give 1.7 to 2.1 dB more than the
model and 35 degrees of phase away from it, and the forward cells 5 to 18 dB less. The pair's
drains are the cell's outputs, so the output swing changes the current that the input's square
steers. The model's products cancelled between cells where the transistors' do not.

The fix is a pair of cross terms in `bw_gm`, in vd^2 vo and vd vo^2 with vo the cell's own
output, each with a part in phase and one in quadrature. The model bench fits them for each cell
type from the cells at their uses in the filter: every transconductor is driven at its inputs
and outputs with the whole filter's phasors at 29 and 31 MHz, on transistors and as the model
without the terms, and what the transistors' products exceed the model's by is fitted by least
squares over the uses. With them the model reads within 1.2 dB of the transistors at all three
spacings, though the terms are fitted at 2 MHz only.
