# Hold: the held nodes dip as the footers cut

The held-level figure starts as the holds close. With that window the powerdown testbench at
fast read 68.7 mV (hold_error_mv, commit fa28cb9), against 7.0 mV from 50 ns after the holds
close (hold_settled_mv), and over 8 mismatch samples 67.0 to 71.9 mV (3.3 to 26.9 mV settled,
`signoff sim signoff/baffle_wake.toml powerdown --corner fast --samples 8`). At slow it read
25.9 mV and at ss, 1.08 V, 125 C 47.9 mV. About 3 ns after the holds close, the first node pair of biquad2 (m2p,
m2n) dipped 69 mV and the other pairs 32 to 36 mV, common mode on both sides, and all of them
overshot by 10 to 25 mV over the next 2 to 5 ns. The footers are now split in two (section "Split
footers" below), and the same window reads 34.0 mV at fast.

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
20 mV that the headroom allows. The hold switches would need to be near 100 ohm to share the
charge within the edge. The capacitor from `run_b` onto each pair's source cancels the
displacement on the mirror edges and halves the dip, but it keeps coupling after the footers are
off, so the nodes settle 100 mV high in that trial.

The textbook cure, a dummy device on each pair source with its gate on `run_b`, was tried next
(in the same deck, on the cells of commit 66d2478, per side and per cell unit):

| Dummy on sp and sn, gate on run_b | m2 | highest | end of the deck |
|---|---|---|---|
| none | -71 mV | +24 mV | +6 mV |
| sg13_hv_nmos 75u/0.45u | -60 mV | +44 mV | +22 mV |
| sg13_hv_nmos 150u/0.45u | -52 mV | +63 mV | +39 mV |
| sg13_hv_nmos 250u/0.45u | -43 mV | +94 mV | +61 mV |
| sg13_lv_nmos 150u/0.45u | -46 mV | +94 mV | +78 mV |

It fails for a plain timing reason. The footer's channel is there while `run` falls from vdd to
the source level plus a threshold, the first third of the edge, and the dummy's channel only forms
once `run_b` has risen past the same level, the last third. In between the pair has already
refilled its source from the held node. The dummy's charge then arrives late and raises the
sources, the held nodes and vcm_hold together, and the hold follower sinks only about 1 uA, so the
nodes stay high. The dummies also load `run_b`, so the headers cut later.

## Kick capacitors, held back

The cure that works gives each transconductor a kick line. A thick-oxide NMOS (XMKC, 40u/0.45u per cell unit) with
its gate on `run` passes `run_b` onto it, and a 17 by 17 um cap_cmim (about 0.43 pF) couples it
to each pair source (XCKP, XCKN). On sleep the kick line follows `run_b` up only while `run` is
high, so it stops near (vdd - Vt)/2, at about the moment the footers cut, and puts back the charge
that the footers' channels take off the sources within the same half nanosecond. The rest of the
`run_b` swing never reaches the sources, so nothing arrives late. The kick lines load `run_b`
during its first few hundred mV, and the run_b sleep resistor went from 3.0 to 2.0 um to keep the
headers cutting with the footers. In active mode the kick line sits at `run_b`'s low level, and
the capacitors load the degenerated source node. In power-down a small thin-oxide PMOS on `run`
and NMOS on `run_b` (XMKP and XMKQ on sp, XMKN and XMKM on sn) tie the kick line to the sources
once it has stopped. Left floating, or with the PMOS alone, it cost the powerdown testbench its
operating point in gmin stepping at slow, with biquad1 extracted. All of these scale with the
footers in cells/gen_gm.py (the capacitor by its area), and biquad1 places the NMOS devices in the
lower row, the PMOS in the upper row and the two capacitors in a row of their own above each
transconductor.

In the shortened deck (schematic biquad1) the kick capacitors read, as the worst deviation of any node
from its active level after the holds close:

| Case | Worst |
|---|---|
| ff, 1.32 V, 125 C | 34.3 mV, a dip (71.1 mV without the kick lines) |
| ss, 1.08 V, -40 C | 23.3 mV |
| ss, 1.08 V, 125 C | 43.1 mV, a rise |
| ff, 1.32 V, -40 C | 26.4 mV |
| ff, 1.08 V, 125 C | 34.6 mV |
| typical | 27.2 mV |

A 14 um capacitor left -44 mV at fast with the old run_b resistor and -40 mV with 2.0 um, and a
60 um pass with 1.8 um gave 34.8 mV. The ties came after these runs. The PMOS alone changed fast and
ss, 1.08 V, 125 C by less than 1 mV there.

## Results

With biquad1 extracted and the rest on the schematic, on the cells of commit 434f7c3 with the
NMOS ties added in the working tree (typical and trim on commit b916d1d and the working tree
respectively). Both commits are reverted on the branch.

| Command | Result |
|---|---|
| `signoff sim signoff/baffle_wake.toml powerdown --corner fast --samples 0 -j 1` | hold_error_mv 29.8 (68.7 before), idd_ua 4.502 (3.045 for the filter) |
| `... powerdown --corner slow --samples 0 -j 1` | at ss, 1.08 V, 125 C 47.5 mV (47.9 before); at slow, -40 C no operating point in gmin or source stepping, so no figure |
| `... powerdown --corner typical --samples 0 -j 1` | 26.8 mV (38.9 before), 35.1 mV at 125 C (44.2 before) |
| `... trim --corner fast --samples 0 -j 1` | fc 29.79 MHz, gain -1.50 dB, band edges 20.06 and 44.24 MHz; at ff, 1.08 V, 125 C gain -2.19 dB (-1.41 before) |
| `... trim --corner typical --samples 0 -j 1` | fc 30.20 MHz, gain -0.44 dB, band edges 20.34 and 44.83 MHz |
| `signoff run signoff/biquad1.toml` | DRC, LVS and extraction pass, OPEN on biquad1_band only |

The held level meets its rows wherever it was measured, but two things keep the change off the
branch. The powerdown testbench still finds no operating point at slow, -40 C with the ties in
place, although the same power-down state converges in gmin stepping in a deck without the
controller. The capacitors also load the degenerated source node in active mode, and the gain at
ff, 1.08 V, 125 C drops by 0.8 dB, below its -1.5 dB row, with fast itself at -1.50 dB. Smaller
capacitors with a pass that starts the kick line earlier, or a kick line that is cut from the
sources in active mode, are the next things to try, with the trim, cmfb and thd benches at every
corner.

## Split footers

The fix keeps the footers' charge off the pair's source instead of returning it. Each footer is
now two devices in series: a thin-oxide switch (sg13_lv_nmos 25u/0.13u per side and cell unit) on
`run`, next to the pair's source, and below it the thick-oxide device of before (300u/0.45u), whose
gate is a local line `run_f`. Each transconductor drives `run_f` from `run_b` through an inverter
of its own (XMFU 16u, XMFD 1u). XMFU brings the thick devices on with the wake edge, and on the
sleep edge XMFD starts to pull `run_f` down only once `run_b` has cut XMFU, so the thick devices'
gates move after the switch has opened. Their channel charge then lands on the node between the
two devices and on the tail, and never reaches the held nodes. A channel charge goes with
L^2/(mu Ron), so the switch carries about a sixth of the thick device's charge for the same drop.
The thick devices still block the switches' leakage in power-down.

The switch takes the thick footer's place on `run`, which now carries about a fifth of `run_b`'s
load. The sleep resistor on `run` (XRN in the drivers) was lengthened to keep the cut-off
instants together. It is set by a second effect as well. With the footers clean, the loads still
drain their source nodes (hp, hn) into the held nodes after the headers cut, which used to be
hidden under the footers' dip, so the footers must cut a little late to balance that charge.

The tries, each in the shortened deck (1.9 us of sleep, en through 1 kohm without the
controller) at ff, 1.32 V, 125 C unless named, as the worst deviation of any node from its active
level after the holds close:

| Change | Worst | What it showed |
|---|---|---|
| thin-oxide switches on the footers (40u) and on the headers (lv PMOS 120u on `run_b`), thick headers on a local `run_h`, schematic biquad1, drivers unchanged | 147.2 mV, every node high; slow 73.1 mV, ss, 1.08 V, 125 C 105.5 mV | the dip is gone (-3 to -13 mV), but `run` now falls in 0.2 ns against 0.8 ns for `run_b` |
| the same, XRN 10u and 12.5u | 122.7 and 110.2 mV | |
| the same, both sleep resistors 1u (transistor-limited edges) | 95.5 mV; slow 71.5 mV, ss, 1.08 V, 125 C 101.8 mV | the lv PMOS switch's own channel charge is nearly that of the thick header (PMOS mobility), so the header side was put back as before |
| switches on the footers only (40u), XRN 8u, 12u, 16u, 24u, 32u, 44u, schematic biquad1 | 162.0, 139.7, 113.3, 59.6, 25.7, 112.8 mV | from high to low as the footers cut later |
| the same, XRN 32u, at ss, 1.08 V, -40 C, ss, 1.08 V, 125 C and ff, 1.32 V, -40 C | 31.7, 29.0 and 34.9 mV | |
| the same, XRN 34u and 36u | 35.6 and 50.3 mV (36u: 24.9 mV at slow) | |
| powerdown testbench (held bench), XRN 32u, biquad1 extracted | 45.0 mV (28.9 mV from 50 ns); slow 27.6 mV; ss, 1.08 V, 125 C 24.7 mV | the extracted `run` wiring delays the cut, so m2 dips 44 mV and every node sits 28 mV low for 300 ns |
| thick device next to the pair's source and the switch below it, biquad1 extracted, XRN 20u, 26u, 32u | 100.8, 141.4 and 182.1 mV, every node low | the thick device's charge reaches the held nodes again, more slowly |
| switch next to the source, biquad1 extracted, XRN 24u, 28u, 32u | 49.5, 30.0 and 45.0 mV | |
| held bench, switch 40u, XRN 29u | 27.3 mV at fast, 32.4 mV at slow, 33.1 mV at ss, 1.08 V, 125 C | gain at ff, 1.08 V, 125 C -1.54 dB (trim bench), 0.13 dB below the cells before |
| trim bench at ff, 1.08 V, 125 C with schematic biquad1: switch 25u, 30u, 40u, 80u, thick device 360u, and the cells before | -0.72, -0.76, -0.81, -0.99, -1.10 and -0.68 dB | the gain follows the capacitance that the footer hangs on the degenerated source node |
| switch 25u, biquad1 extracted, XRN 29u, 36u, 43u | 65.9, 38.0 and 40.7 mV | |
| held bench, switch 25u, XRN 39u | 30.6 mV at fast; 36.3 mV at ss, 1.08 V, 125 C, and 23.6 mV there from 100 ns after the holds close | the nodes at ss, 1.08 V, 125 C stay high because the follower's class-A sink is slow |

The switch is 25u with XRN 42u. The switch adds 9 mV of drop at slow, -40 C to the thick device's
18 mV, so the tail loses that much of its headroom. In the cell testbench gm_cell_linearity at
ss, 1.08 V, 125 C the tails now sit 31 mV inside triode at rest (17 mV before) and the Gm error
over 400 mVpp is 2.32% (1.50% before), while THD there is 0.128%.

Results of the final cells (commit b694c8d), biquad1 extracted and the rest schematic, each
`signoff sim signoff/baffle_wake.toml BENCH --corner CORNER --samples 0 -j 1` with the crossing
named:

| Bench and case | Figure | Before the split footers |
|---|---|---|
| held, fast | 34.0 mV from the holds closing, 16.9 mV from 100 ns | 68.7 mV |
| held, fast, 8 mismatch samples (`--samples 8 -j 2`) | 28.3 to 38.1 mV, 19.2 to 25.3 mV from 100 ns | 66.0 to 73.0 mV |
| held, ss, 1.08 V, 125 C | 29.8 mV, 15.4 mV from 100 ns | 47.8 mV, 31 to 33 mV from 100 ns |
| held, slow | 32.7 mV, 29.7 mV from 100 ns | 25.9 mV |
| powerdown, fast | idd_filter_ua 2.992, idd_ua 4.435 | 3.044 and 4.49 |
| trim, ff, 1.08 V, 125 C | gain -1.45 dB, fc 30.15 MHz | -1.41 dB |
| trim, typical | gain +0.38 dB, band edges 20.05 and 43.77 MHz | +0.44 dB, 43.95 MHz |
| thd, typical, slow, fast and ss, 1.08 V, 125 C | 0.068%, 0.144%, 0.059% and 0.128% | 0.090%, 0.172%, 0.073% |
| cmfb, typical, slow, fast and ff, 1.08 V, 125 C | 60.9, 64.9, 56.5 and 59.6 deg | 61.4, 65.6, 57.0 deg |
| holdloop, typical, slow, fast | 58.7, 56.3 and 81.8 deg | 58.8, 56.3, 81.4 deg |
| wake, ss, 1.08 V, 125 C | 300.0 ns, ready 518.1 ns after | 200.0 ns |
| wake, typical | 166.7 ns, ready 651.5 ns after | 166.7 ns, 651.3 ns |
| wake, fast | 200.0 ns, ready 642.8 ns after | 200.0 ns |
| wake, ff, 1.32 V, -40 C | 200.0 ns, ready 618.0 ns after | 200.0 ns |
| wake, slow | 200.0 ns, ready 643.0 ns after | 200.0 ns |

The first wake at ss, 1.08 V, 125 C, from the DC power-down state, takes 100 ns longer than
before. We take it to come from the thick footers, which now come on through XMFU, a thick-oxide
PMOS at its weakest there, but did not check it further. The wakes after a sleep edge, including
the two that follow it by 40 and 130 ns, take 166.7 to 266.7 ns there.

The hold follower is unchanged, and its sink stays class A. At ss, 1.08 V, 125 C the held level
from 100 ns after the holds close is 15.4 mV nominal and 14.8 to 25.5 mV over the 8 samples
(`held --corner slow --at temp=125 --samples 8`), so the smaller kick meets the row there, but a
kick of 0.15 V still takes microseconds to pull back (hold_recovery_high_kick on the pending
list). A sink that only a kick turns on was weighed against the power-down current and not
built, because the filter's share at fast is 2.99 uA against the 3.05 uA that the total allows.

## The balance on biquad1 as drawn

The run sleep resistor XRN was set to 42u on biquad1's reduced extraction, whose fingers were
merged into one device with ng fingers. The kit's thin-oxide models scale the gate fringe by 1/ng,
so that netlist carried only a share of the gate fringe of biquad1's footer switches on `run`, and
it dropped `pre_layout=0` from every device as well. On Magic's own netlist the held bench at fast
read 52.7 mV against 36.5 mV on the reduction, a dip of biquad2's first node pair about 5 ns after
the holds close, and 47.4 to 59.8 mV over 8 mismatch samples. The extra load on `run` makes the
footers cut later against the headers, so the loads' charge no longer balances. The reduction
now merges fingers into m copies and keeps every parameter and coupling (note on the extracted
netlist's run time), and the balance was set again on it.

XRN was swept in 6 us copies of the held deck (the bench's deck with the sleep cut to 4 us, run
by ngspice alone on the working tree of commit bdb85fb), as the worst deviation of any node from
its active level after the holds close, and for ss, 1.08 V, 125 C also from 100 ns on:

| XRN | ff, 1.32 V, 125 C | ff, 1.08 V, 125 C | ff, 1.32 V, -40 C | ss, 1.08 V, -40 C | ss, 1.08 V, 125 C | tt, 1.2 V, 27 C | tt, 1.2 V, 125 C |
|---|---|---|---|---|---|---|---|
| 30u | 49.2 mV | 47.2 mV | 57.9 mV | 51.9 mV | 50.1 mV (37.1 from 100 ns) | 43.7 mV | 43.6 mV |
| 33u | 37.8 mV | 38.2 mV | 48.3 mV | no operating point | 43.8 mV (29.1) | 37.7 mV | 34.6 mV |
| 36u | 29.9 mV | 29.6 mV | 38.0 mV | no operating point | 37.5 mV (21.0) | 31.9 mV | 25.6 mV |
| 37u | 28.1 mV | 26.9 mV | 35.5 mV | 38.6 mV | 35.3 mV (18.3) | 29.9 mV | 22.7 mV |
| 38u | 28.0 mV | 24.5 mV | 33.6 mV | 36.7 mV | 33.2 mV (15.7) | 28.0 mV | 25.3 mV |
| 39u | 34.1 mV | 26.2 mV | 31.7 mV | 34.7 mV | 31.1 mV (12.9) | 26.0 mV | 30.6 mV |
| 40u | 40.2 mV | 31.3 mV | 29.7 mV | no operating point | 29.0 mV (10.7) | 24.0 mV | 35.8 mV |
| 42u | 52.7 mV | 41.7 mV | 25.7 mV | 28.7 mV | 24.8 mV (10.1) | 20.0 mV | 46.5 mV |

The fast corner wants the footers to cut earlier and the slow and cold cases later, and the row
at 100 ns at ss, 1.08 V, 125 C (20 mV) rules out 36u and below. 38u sits at the bottom of the fast
corner's curve, where mismatch moves the figure least, so XRN is 38u. The worst of the seven
cases is then 36.7 mV at slow, so the design aim of 25 mV is still not met.

At slow the held deck found no DC operating point with XRN at 33u, 36u and 40u: gmin and source
stepping failed, and the transient fallback stopped on "timestep too small". With 30u, 37u, 38u,
39u and 42u it converged in gmin stepping. The resistor carries no current in power-down, so the
solution itself does not depend on it, only the path that the solver takes to it. The holdloop
bench's power-down state at slow did the same the other way round: with 38u its gmin and source
stepping failed, and the transient fallback left vcm_hold 6.3 mV short of the DC solution and the
follower's phase margin at 51.1 instead of 56.1 degrees. In each of these cases the gmin steps
themselves succeed and the last step, at the final gmin, runs out of the 100 Newton iterations
that itl1 allows. With `itl1=1000` every one of them converged in dynamic gmin stepping, with the
same held level where both converged (36.663 mV at slow with 38u). itl1 also bounds the plain
Newton attempt before any stepping, which fails in most states of this filter, so it cost the
signoff run 9% more CPU time (228.5 against 209.2 min) and the trim bench at typical 128 against
86 s. The filter's configuration therefore also sets `noopiter`, which starts with gmin stepping:
the trim bench then takes 75 s with the same figures, and the held deck at slow with 36u and 40u
still converges (with `noopiter` alone 40u does not). We did not trace the path further (pending
row dc_operating_point).

Results with XRN at 38u, from run F3 of the datasheet's run list (`signoff run
signoff/baffle_wake.toml`, biquad1 extracted as drawn, the rest schematic):

| Row | Figure | With 42u on the reduction before |
|---|---|---|
| hold_error, fast | 28.0 mV, 18.0 mV from 50 ns | 36.5 mV (52.7 mV as drawn) |
| hold_error_mismatch, fast, 8 samples | 24.7 to 35.9 mV | 30.9 to 45.1 mV (47.4 to 59.8 mV as drawn) |
| hold_error_slow | 36.7 mV | 32.3 mV |
| hold_error_slow_hot | 33.2 mV | 29.7 mV |
| hold_recovered_slow_hot | 15.7 mV | 16.2 mV |
| hold_error_mismatch_slow_hot, 8 samples | 31.6 to 37.2 mV | 26.6 to 33.6 mV |
| powerdown_current, fast | 4.430 uA (filter 2.993 uA) | 4.43 uA (2.99 uA) |
| wake, every corner and crossing | 166.7 to 233.3 ns | 166.7 to 233.3 ns |

The "before" column is run CI8, on the reduction that dropped the fingers' own gate fringe, and
in brackets the held bench on the same cells with biquad1 as drawn.
