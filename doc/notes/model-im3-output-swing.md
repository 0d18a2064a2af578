# Verilog-A model: the cells' output swing set the in-band IM3

With the cubic terms fitted from tones at 30 MHz, the model's THD agreed with the transistors'
within 0.7 dB at every corner, but its two-tone IM3 at 27 and 33 MHz read about 10.5 dB low at
typical (-66.5 against -56.0 dBc at -22 dBV out per tone). The products at 87 and 89 MHz agreed
within 1 dB.

The first suspects were the slow states that the model lacks, because the tones' beat of 2 MHz
lies inside the bandwidth of the CMFB loops, the tails' bias line and vcm. They were ruled out in
three ways. Clamping every node pair's common mode and holding vbn with a large capacitor left
the products as they were. The transistors' IM3 rises with the tone spacing, from -58.2 dBc at
0.5 MHz to -56.0 at 2 MHz and -51.2 at 8 MHz, where a slow state would give the opposite. And
the cells alone, driven at their inputs and outputs with the filter's own two-tone phasors, give
-59.0 and -55.8 dBc when their product currents are summed through the filter's transfer from
each node to the output, against -60.9 and -56.0 dBc from the whole filter.

The cause is each cell's own curvature, with its output swing. A cell driven at its input alone
or at its output alone gives the model's products within 1 dB, which is how the fit had been
checked. Driven at both, as in the filter, the feedback gm_cells give about 2 dB more than the
model at 35 degrees from it, and the forward cells and gm_in 2 to 10 dB less. The pair's drains
are the cell's outputs, so the output swing changes the current that the input's square steers.
The model's products cancelled between cells where the transistors' do not.

The fix is a pair of cross terms in `bw_gm`, in vd^2 vo and vd vo^2 with vo the cell's own
output, each with a part in phase and one in quadrature. The model bench fits them for each cell
type from the cells at their uses in the filter, on what the transistors' products exceed the
model's. With them the model's larger product lies within 1 dB of the transistors' at all three
spacings, though the terms are fitted at 2 MHz only, and within 0.4 dB at typical, slow and fast. The THD error
moved from within 0.7 dB to within 1.4 dB. The runs and their commits are in the model records
(two-tone IM3).
