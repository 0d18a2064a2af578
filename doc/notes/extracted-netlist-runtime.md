# Extracted biquad1: benches too slow on Magic's netlist

With the drawn biquad1 in the filter, the `wake` testbench at typical did not finish within the
30 minutes that signoff allows a run, against 504 s on the schematic, and a `thd` run took 547 s
against 203 s. Magic writes every finger of every PCell as its own device, so biquad1 grew from
about 100 MOS to about 940, and it adds 888 coupling capacitors among 91 nets. Deleting the
couplings alone brought the `thd` run to 244 s, so both parts cost time.

layout/reduce_extracted.py now merges parallel fingers back into one device with ng fingers and
moves couplings under 2 fF to ground on both nets, keeping those among the signal nodes and to
the supplies. `make extracted` writes that netlist, and the filter's configuration simulates it
(`extracted` of biquad1). The `wake` run then took 530 s and the two `thd` runs 135 s. The gain at
30 MHz reads 0.04 dB lower than on Magic's netlist.
