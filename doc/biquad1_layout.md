# biquad1 layout

biquad1 is drawn by `layout/biquad1.py`, a KLayout script that places the kit's PCells one at a
time and wires them by hand-written rules. `make layout` writes `build/gds/biquad1.gds`, and
`make layout-png` renders `doc/biquad1_layout.png`. The script reads every device's w, l and ng
from the cells' SPICE files, so a change of size in a cell only needs a rebuild.

![biquad1 layout](biquad1_layout.png)

## Floorplan

The block is a column of slices, 395 by 865 um (gm_in at scale 1.85 with its denser pair, and the split footers). From the bottom up they are the node 1 capacitor
bank (capbank_b1n1) with its switches, gm_in, gm_damp1, cmfb_node1 with its capacitors, the two
gm_cell instances, cmfb_node2, and the node 2 bank (capbank_b1n2) on top, so each bank sits next
to the cells of its own node.

A slice has a PMOS row on an ntap row at the top, an NMOS row on a ptap row at the bottom, and a
channel of Metal4 tracks between them. Each device has its gate bar on the channel side, drains
on a Metal2 bus and sources on a Metal1 bus on the tap side. A source on the row's supply runs
straight into the tap row. Every terminal rises on Metal3 to the track of its net. PMOS risers
end in the upper half of the channel and NMOS risers in the lower half, so they never cross.
A net that leaves its slice, and every port, runs on a vertical Metal5 spine at the left edge.

| Layer | Use |
|---|---|
| Metal1 | finger stripes, gate bars, source buses, tap rows |
| Metal2 | drain buses |
| Metal3 | risers from the devices to the channel |
| Metal4 | channel tracks, capacitor bottom-plate tracks |
| Metal5 | spines (ports are labelled here), MIM bottom plates |
| TopMetal1 | MIM top plates, one band per capacitor row |
| TopMetal2 | the p and n top-plate straps of each bank |

## Matching

- Input pairs and degeneration devices are cut into single fingers and interleaved (p n p n),
  with a dummy finger at each end of the pair. Dummies have gate, source and drain on vss.
- Each bank is an array of equal unit cap_cmim, the trim LSB (0.03 C). Rows of ten units run
  p n n p p n n p, so both sides have their centroid at the centre. Within a side the trim bits
  take the units nearest the centre, largest bit first, and the fixed units fill the rest. A ring
  of dummy units with both plates on vss surrounds the array.
- The two CMFB sense resistors (rhigh, 135 um) lie side by side, 1.5 um apart.
- Each differential pair of tracks is split to opposite edges of its channel, and each pair of
  node spines sits either side of a supply or vcm spine. The first placement put outp and outn
  tracks side by side, which coupled 140 fF between them. The split brought that to 37 fF.

Every N+ active outside NWell lies within 12.5 um of a substrate tie (the LU.b limit is 20 um),
as `make kit-rules` measures on the GDS in CI (see the kit rules document, section "Result on
biquad1").

## Extracted wiring

Extracted with `signoff extract signoff/biquad1.toml biquad1` (capacitance only, typical):

| Node | Total wiring capacitance (fF) | Between the sides (fF) |
|---|---|---|
| outp / outn (b1n1) | 462 / 403 | 37 |
| x2p / x2n (b1n2) | 248 / 231 | 24 |
| cmi1 / cmi2 | 197 / 50 | |

The schematic had estimated 30 and 20 fF for these nodes. `c_other_ff` of b1n1 and b1n2 in
`design/node_loads.json` now carries the extracted wiring (coupling between the sides counted
twice), which leaves 24 and 21 fixed units in the two banks.

## Results

| Run | Netlist | fc (MHz) | Gain at 30 MHz (dB) | Rejection (dB) |
|---|---|---|---|---|
| `trim`, typical, code 7 before the node-load update | extracted | 28.96 (29.68 at code 6) | -1.02 at code 6 | |
| `trim`, typical | extracted | 29.80 at code 7 | -0.32 | |
| `trim`, typical | schematic | 29.89 at code 8 | +0.40 | |
| `trim`, slow | extracted | 29.60 at code 4 | +0.17 | |
| `trim`, slow at 125 C | extracted | 29.86 at code 2 | -1.14 | |
| `trim`, fast | extracted | 30.12 at code 7 | -1.44 | |
| `function`, typical, code 7 | extracted | | -0.32 | 27.6 |
| `function`, typical, code 7 | schematic | | +0.41 | 28.9 |

After gm_in was rescaled on main (Gm scale 1.769), the layout followed by itself and stays DRC
and LVS clean. With the reduction of that time (fingers merged by ng, couplings under 2 fF lumped to ground) `trim` at typical read 29.77 MHz at code 7,
+0.10 dB and band edges of 20.16 and 43.95 MHz, and `function` 27.5 dB of rejection. On the
schematic the same runs read 29.87 MHz at code 8, +0.86 dB, edges of 20.94 and 42.61 MHz, and
28.8 dB.

The schematic now runs without wire loads, so it sits slightly high in frequency and gain. At
fast the gain keeps only 0.06 dB of margin to its -1.5 dB limit (the schematic of the first cut
read -1.31 dB at code 8). The CMFB of the whole filter keeps 65 degrees of phase margin at
typical on the extracted block (`cmfb`, typical). The
biquad1 testbench (`signoff run signoff/biquad1.toml`) passes DRC, LVS (163 devices after
merging) and extraction, catches the planted fault, and reads 18.1, 19.0 and 16.1 dB of band
rejection at typical, slow and fast on the extracted block. Its row stays on the pending list,
because bias, hold, drivers and biquad2 in that testbench are schematics.

Magic's netlist of the block is slow to simulate, because it holds every finger as its own
device (about 940 MOS against about 100 in the schematic) and 888 coupling capacitors. The `wake`
testbench at typical did not finish in 30 minutes on it, against 504 s on the schematic.
`make extracted` therefore writes `build/extracted/biquad1_reduced.spice` with
layout/reduce_extracted.py. Fingers that agree in their nets and in every parameter (w, l and
`pre_layout=0` among them) become one device with m copies, and their junctions, summed by net,
are shared among the copies. Every other line, each coupling among them, stays as Magic wrote
it. The filter's configuration simulates that netlist (380 devices), and signoff/biquad1.toml
still judges Magic's own.

The copies go by m rather than ng, because the kit's thin-oxide models scale the gate's outer
fringe by 1/ng. One device with ng fingers carries only a share of what the same fingers carry as
separate devices: at typical, five 10u/0.13u NMOS fingers show 48.8 fF of gate capacitance at
Vgs = 0 as five devices or as m = 5, and 32.8 fF as one device with ng = 5. The thick-oxide
models show no difference.

We measure the reduction's error on the held level at fast, the figure that is most sensitive to
the load on `run` (`signoff sim signoff/baffle_wake.toml held --corner fast --samples 0`, with
`-D biquad1_netlist=build/extracted/biquad1.spice` for Magic's netlist, on the drivers of commit
2a8b8fa):

| biquad1 netlist | Held level from the holds closing | From 50 ns after | Run time |
|---|---|---|---|
| Magic's | 52.704 mV | 36.586 mV | 341 s |
| reduced | 52.702 mV | 36.591 mV | 91 s |

The reduction is within 0.01 mV of Magic's netlist there. Lumping the couplings under 2 fF to
ground on top of the merge moved the same figure by 0.4 mV in a 6 us copy of the deck, and saved
3% of a `thd` run at typical (142 against 147 s), so every coupling stays.

The figures above are the runs of the layout work, named in each row. The figures of the whole
filter with the drawn biquad1 as it now stands are in the README's results, from the signoff run
in CI.
