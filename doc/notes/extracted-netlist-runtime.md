# Extracted biquad1: benches too slow on Magic's netlist

With the drawn biquad1 in the filter, the `wake` testbench at typical did not finish within the
30 minutes that signoff allows a run, against 504 s on the schematic, and a `thd` run took 547 s
against 203 s. Magic writes every finger of every PCell as its own device, so biquad1 grew from
about 100 MOS to about 940, and it adds 888 coupling capacitors among 91 nets. Deleting the
couplings alone brought the `thd` run to 244 s, so both parts cost time.

layout/reduce_extracted.py merges parallel fingers back into one device, and `make extracted`
writes that netlist, which the filter's configuration simulates (`extracted` of biquad1).

The first reduction merged the fingers into one device with ng fingers, dropped every parameter
but w, l and the junctions (`pre_layout=0` among them), and lumped couplings under 2 fF to
ground. The `wake` run took 530 s on it and the two `thd` runs 135 s. The kit's thin-oxide
models scale the gate fringe by 1/ng, so that netlist lost most of the fringe of biquad1's
thin-oxide devices, the footer switches on `run` among them, and read the held level at fast
16 mV below Magic's own (36.5 against 52.7 mV). The sleep edge's balance had been set on it. The
reduction now merges equal fingers into m copies, keeps every parameter and every coupling, and
reads within 0.01 mV of Magic's netlist there (biquad1 layout document, section "Results").
