# Hold: the held nodes dip as the footers cut

The held-level figure now starts as the holds close. With that window the powerdown testbench at
fast reads 68.7 mV (hold_error_mv, commit fa28cb9), against 7.0 mV from 50 ns after the holds
close (hold_settled_mv), and over 8 mismatch samples 67.0 to 71.9 mV (3.3 to 26.9 mV settled,
`signoff sim signoff/baffle_wake.toml powerdown --corner fast --samples 8`). At slow it reads
25.9 mV and at ss, 1.08 V, 125 C 47.9 mV. About 3 ns after the holds close, the first node pair of biquad2 (m2p,
m2n) dips 69 mV and the other pairs 32 to 36 mV, common mode on both sides, and all of them
overshoot by 10 to 25 mV over the next 2 to 5 ns.

## Cause

The dip comes from the footers of the transconductors, not from the output buffer. We traced it
in a shortened copy of the powerdown deck (0.6 us of sleep, en driven straight through 1 kohm
without the controller, schematic biquad1, fast), which reads the same dip as the bench:

- The dip falls in the half nanosecond in which `run` drops from 1.14 to 0.6 V, while `run_b` has
  only started to rise. The buffer outputs have moved 25 mV by then and fall over the next 10 ns.
- With the buffer's sinks cut by a footer on `run`, so that the outputs stay at their level, and
  again with the buffer's drain switches left on, m2 still dips 75 mV.
- With the footers of every transconductor halved (150 um), m2 dips 32 mV and the others 16 mV.
- The depth follows the cell units on each node over its capacitance. m2 carries the outputs of
  gm_in, gm_damp2 and two gm_cell (about 4.5 units) on 7 pF, against about 3.5 units on 12.7 pF
  for the first node of biquad1 and one unit or less on the second nodes.

A footer is in triode with its channel tied to the pair's source, so its gate-to-channel
capacitance (300 by 0.45 um of thick oxide per side per cell unit) pulls that source down as `run`
falls. The pair restores its source from its drain, the held node, before the hold switches (a few
kohm) can bring in charge from vcm_hold. The headers do the same through the loads on the rise of
`run_b`, later and with less gm behind them, and that gives the overshoot.

## Attempts

Each ran in the shortened deck at fast, on the cells of commit 9a3348b unless named, with the dip
of m2 and of the other pairs (the final cells read -71 mV and -32 to -36 mV there):

| Change | m2 | others |
|---|---|---|
| none (cells of commit 2b3e1e8) | -72 mV | -35 to -42 mV |
| buffer sinks cut by a footer on run, outputs kept at their level | -75 mV | -37 to -41 mV |
| the same, and the buffer drain switches left on | -75 mV | -37 to -41 mV |
| hold switches of every capacitor bank four times wider | -73 mV | -39 to -41 mV |
| run_b sleep resistor 3.0 instead of 3.6 um, headers cut earlier | -75 mV | -37 to -41 mV |
| sleep pre-drivers skewed (XPI7 6 um, or XNI8 24 um) | -75 mV | -37 to -41 mV |
| headers twice as wide | -71 mV | -36 to -40 mV |
| footers of every cell halved | -32 mV | -16 to -23 mV |
| 14 by 14 um cap_cmim (about 0.3 pF) from run_b to each pair source, per cell unit, on the final cells | -31 mV | -12 to -16 mV |

Only the footer size moves the dip, and halved footers drop 40 mV at slow, -40 C against the
20 mV that the headroom allows, so none of these is taken (the shorter run_b resistor is kept for
the settled level, see the CMFB range note). The hold switches would need to be near 100 ohm to
share the charge within the edge. The capacitor from `run_b` onto each pair's source cancels the displacement on the mirror edges
and halves the dip, but it keeps coupling after the footers are off, so the nodes settle 100 mV
high in that trial, and in active mode it loads the degenerated source node, which adds to the
footers' phase lead at 30 MHz. It would need a smaller capacitor with the sleep edges balanced
again, a check of fc, the band edges and the gain at every corner, and new devices in the drawn
biquad1, so it is not taken here.
