# wake_ctrl: power-down current too high for the filter's limit

The first routed controller had 65 cells: 15 flops, the kit's latch-based clock gate
(`sg13g2_lgcp_1`), four multiplexers in front of the trim flops, five clock tree buffers and
16 hold buffers. With the kit's standard-cell SPICE on `dvdd` it drew 3.05 uA in power-down at
fast, 1.32 V, 125 C with the 32 MHz clock running, and 2.52 uA with the clock stopped
(`signoff sim benches/cells/cells.toml wake_ctrl_idd --corner fast`, commit 4171328). Beside the
filter's 3.03 uA that is about 6.1 uA against the specification's 5 uA.

Three causes showed up in single-cell runs at fast, 125 C. The clock gate's own latch toggles
with `clk` while the gate is shut and drew 0.56 uA, where a 2-input gate with one input held
draws 5 nA. The hold buffers (`sg13g2_dlygate4sd3_1`, about 43 nA each) came from the 0.25 ns
clock uncertainty, which the constraints applied to hold as well as setup. A flop leaks 70 to
100 nA, and the trim register with its multiplexers took 0.5 uA.

The fix keeps the clock gate that `en` opens without a clock edge, but as an OR gate in front of
the tree that holds the gated clock high (see the controller document), and takes the trim code
into four latches that are open while `filter_en` is low. Hold now carries 50 ps of uncertainty
and setup keeps 0.25 ns, and the tree takes the kit's smallest buffer. The routed controller has
36 cells, ten of them flops, with no hold buffer, and drew 1.31 uA at fast with the clock running
and the same with it stopped. A fifth count bit for a longer wake time (24 periods) then made it
45 cells with eleven flops, 1.45 uA at fast, 0.011 uA at typical and 0.001 uA at slow (the same
command on each netlist).

That is still above the plan's 1.0 uA for the controller, because eleven thin-oxide flops leak
about 1 uA at fast, 125 C. Cutting more needs a switched supply with state retention, which the
controller does not have.

## The supply-good input

The input `supply_good` joins `rst_n` in one AND gate in front of the reset synchroniser. On its
own that gate, with both inputs high in power-down, raised the controller's `dvdd` current at
fast from 1.443 to 1.481 uA with reset released (`benches/wake_ctrl_sleep.sp` at fast, run
through a configuration that adds it as a bench beside `signoff/baffle_wake.toml`, on the
netlist of commit 86f45a6 with its own deck and on that of commit 33c1214). Per-cell runs of the
kit's cells at fast, 125 C with their inputs held (one supply source a cell, in a deck that is
not committed) showed the 2-input
AND at 31 nA, a flop at 70 to 92 nA, a latch at 60 to 75 nA, a clock buffer at 18 to 21 nA and a
NAND with low inputs at about 1 nA.

What was tried to give it back, each measured with the same deck at fast:

| Change | Reset released | Reset held |
|---|---|---|
| netlist of commit 86f45a6, before `supply_good` | 1.443 uA | 1.302 uA |
| `supply_good` added | 1.481 uA | 1.328 uA |
| count as a 5-bit LFSR with `ready` holding itself, in place of the binary counter (not kept) | 1.504 uA | 1.350 uA |
| binary count, CTS without its dummy load inverter | 1.464 uA | 1.311 uA |
| and without the tree's root buffer, the clock gate driving the two leaf buffers | 1.445 uA | 1.292 uA |
| and without the double-drive AOI that synthesis took for one count bit | 1.437 uA | 1.284 uA |

The LFSR netlist is that of commit ffc4d9c, and the two lines before the last are flow runs
whose netlists were not committed. The LFSR saves the incrementer's gates, but its shift needs an AND a bit to clear, and an AND
leaks far more in power-down than the NAND and NOR gates of the binary counter, whose inputs are
low there. The last line is the routed netlist of `cells/wake_ctrl.spice`: 48 cells, eleven of
them flops, four latches and two clock buffers, 6.6 nA below the netlist before `supply_good`.
The whole powerdown bench at fast on commit ff1747c read 1.437 uA for the controller and
4.481 uA for `idd_ua`, against 4.49 uA before `supply_good`.
