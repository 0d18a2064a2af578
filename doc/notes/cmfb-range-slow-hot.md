# CMFB: the master out of range at ss, 1.08 V, 125 C

At slow process, 1.08 V and 125 C every node pair sat 20 to 79 mV below vcm, with the CMFB gate
lines at 0.54 V, and the held level there read 85.9 mV. In the wake bench the output reached its
envelope at about 200 ns, collapsed to -26 dB at 270 to 300 ns and came back only by 500 to
570 ns.

## Cause

An operating point of the whole filter at that crossing (schematic biquad1, code 7, on the cells of
commit 2b3e1e8) showed every CMFB's slow node at 0.85 to 1.0 V. So MZ was off (7.5 nA in the
first node of biquad2) and the master MM carried the whole reference current, and the loads still
gave less current than the tails. MZ can only take current away from the master, so the loop had
no range left in that direction.

The master current comes from the CMFB's reference tail (MTR), while the loads must match the
cells' tails. Both are vbn mirrors at l = 1 um, and at this crossing both sit close to triode, so
their currents follow their Vds. The cells' tails sat at 166 mV and the reference tails at 120 mV,
because MR ran at 12.8 uA/um (Vgs 547 mV) against 9.8 uA/um in the cells' input pairs, and the
CMFB footers ran at twice the cells' footer density (34 against 19 mV). The cells' tails then
carried 2.88 uA/um and the reference tails 2.51 uA/um, 15% apart, where typical has 6%. The loads
also sit at a lower Vsd than the diode-connected master, which costs another 8% there (5% at
typical). Together that is more than the 7% that MZ takes at typical.

The narrower master that was tried before (MM 36 um) moved the whole range instead, so MZ carried
a larger share at every corner and slow sat further from vcmfb, which is what the hold shares onto
the load gates on sleep.

## Fix

MR, MS and MRM now run at the cells' input density (9 um of MR for 75 uA in cmfb_node1, 2.25 um
for 18.75 uA in cmfb_node2), and their footers at the cells' footer density (90 um for 75 uA).
The reference tails then sit at the Vds of the cells' tails, so the master follows the tails at
every corner. MZ's share of the master current, from an operating point at code 7 (schematic
biquad1, `op` of the whole filter):

| Case | MZ share before | MZ share after | Worst node pair from vcm, before | after |
|---|---|---|---|---|
| typical | 6.6 to 7.1% | 9.2 to 10.0% | -1.6 mV | +0.8 mV |
| ss, 1.08 V, -40 C | 0.6 to 1.6% | 3.7 to 5.2% | -5.8 mV | -2.6 mV |
| ff, 1.32 V, 125 C | 10.3 to 10.5% | 12.6 to 13.0% | +1.8 mV | +3.7 mV |
| ss, 1.08 V, 125 C | 0.0 to 0.1% | 4.7 to 6.2% | -79.6 mV | -4.3 mV |
| tt, 1.08 V, 125 C | 1.0 to 1.4% | 8.2 to 8.9% | -11.7 mV | +0.4 mV |
| ff, 1.32 V, -40 C | 9.6 to 10.1% | 11.4 to 12.2% | +0.7 mV | +1.5 mV |
| ff, 1.08 V, 125 C | 6.1 to 6.4% | 10.3 to 10.7% | -3.1 mV | +2.1 mV |

The wider pair has more gm in the fast path. XRD went from 1 to 6 um (10 um in cmfb_node2) to
take some of it back, and the loops still lose about 3 degrees at every corner (57.0 against 59.7
degrees worst at fast).
Widening the footers alone kept the node pairs 20 to 37 mV below vcm at the crossing.

MZ's operating share now spreads from 4 to 13% over the corners, so slow sits 40 to 50 mV above
vcmfb at slow and 43 mV below it at fast. The holds tie slow to vcmfb, and shared onto the load
gates in the few ns before the loads are cut, that offset kicked every held node by 10 to 15 mV at
typical and fast. The slow-path hold switches are now 2 um long, so slow reaches vcmfb over some
tens of ns, after the cut. The same switches gated by run and run_b instead would do it too, but
with them the trim bench at slow lost its DC operating point at codes 4, 7 and 11. The sleep
resistor on run_b went from 3.6 to 3.0 um, which lowers the upward kick at ss, 1.08 V, 125 C and
at fast by 5 to 10 mV and moves ff, 1.32 V, -40 C to about -15 mV (in a shortened copy of the
powerdown deck, en driven directly, schematic biquad1).

## Results

Extracted biquad1, the rest schematic, on commit fa28cb9:

| Figure | Command | Result |
|---|---|---|
| cm_error_mv | `signoff sim signoff/baffle_wake.toml trim --samples 0` | 0.94 (typical), 2.61 (slow), 4.00 (fast), 4.26 (ss, 1.08 V, 125 C), 1.58 (ff, 1.32 V, -40 C), 2.30 mV (ff, 1.08 V, 125 C) |
| hold_error_mv | `signoff sim signoff/baffle_wake.toml powerdown --samples 0` | 47.9 mV at ss, 1.08 V, 125 C (85.9 before), 25.9 mV at slow |
| pm_deg, worst loop and code | `signoff sim signoff/baffle_wake.toml cmfb --samples 0` | 61.4 (typical), 65.6 (slow), 57.0 (fast), 60.3 degrees (ff, 1.08 V, 125 C) |
| wake_ns, four wakes | `signoff sim signoff/baffle_wake.toml wake --corner slow --at temp=125` | 300.0, 200.0, 333.3 and 333.3 ns at ss, 1.08 V, 125 C (566.7 ns before) |

At ss, 1.08 V, 125 C the output no longer collapses after it first reaches its envelope. It
overshoots by up to 1.7 dB at 170 to 230 ns and settles from above, which sets the 333 ns.
