# Records on the model

These runs are too long for CI, so they run the Verilog-A model alone, on the cards that the model
bench fitted at the corner. Each make target runs the model bench first
(`signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1`), copies its
`model_cards.spice`, then calls `scripts/model_records.py`. Every figure below comes from the
model unless it is marked as a transistor figure. All of them ran at code 7. The level sweep of the
two-tone record ran on the cards of commit cfc497f, after the input cells were resized. The THD
table and the rest of the two-tone record ran with `make model-im3` on commit 8ef22df, on the
input cells before the resize, after the cells' cross terms came into the model. The long spectrum and the wakes ran with
`make -j2 model-im3 model-spectrum model-wake` on commit 0703f7b, before them, and were not run
again.

## Where the distortion comes from

At 200 mVpp out and 30 MHz the filter's THD is set by its transconductors, with a second-order
part from the drawn biquad1. The cell testbench `block_thd` drives every block alone at its swing
in the filter (the node swings that the thd bench prints at typical, code 7) and reads ten
periods: each transconductor with its outputs held at vcm, so the figure is its short-circuit
output current; the buffer into its 2 pF loads; each bank at code 7 and each CMFB sense on its
node's swing. From `signoff sim benches/cells/cells.toml block_thd --corner CORNER -j 1` on
commit dcca8da, schematics:

| Block, use in the filter | Input swing | HD3, typical | HD3, slow | HD3, fast |
|---|---|---|---|---|
| gm_in, input of biquad1 | 190 mVpp | 0.048% | 0.112% | 0.027% |
| gm_damp1 | 220 mVpp | 0.060% | 0.132% | 0.036% |
| gm_cell, feedback of biquad1 | 292 mVpp | 0.117% | 0.271% | 0.065% |
| gm_cell, forward of biquad1 | 220 mVpp | 0.066% | 0.154% | 0.037% |
| gm_in, input of biquad2 | 220 mVpp | 0.064% | 0.150% | 0.036% |
| gm_damp2 | 235 mVpp | 0.071% | 0.158% | 0.041% |
| gm_cell, feedback of biquad2 | 282 mVpp | 0.109% | 0.253% | 0.061% |
| gm_half, forward of biquad2 | 235 mVpp | 0.069% | 0.152% | 0.041% |
| buffer into 2 pF | 235 mVpp | 0.003% | 0.017% | 0.002% |
| banks at code 7 (current) | 220 to 292 mVpp | 0.0001% | 0.0001% | 0.005 to 0.010% |
| CMFB sense (current) | 220 to 292 mVpp | 0.0000% | 0.0000% | 0.0000% |

Every block is odd, so HD2 is below 0.0001% in each, and the CMFB's output ripples by less than
1 uV at twice the tone. The buffer, which the first model had been suspected of, adds a tenth of
a cell's figure. The cells' third harmonic is mostly in quadrature with the cube of the input at
30 MHz, so a DC sweep, from which the first model took its cubic terms, puts it about ten times
too low. The banks only bend at 125 C.

The filter's HD2 comes from the layout. On the transistor filter at typical, 0.058% of the
0.090% THD is HD2, and with biquad1 as its schematic HD2 is below 0.0001%. The extracted biquad1
couples outp to the tails' bias line vbn by 48 fF and x2p by 16 fF, and outn and x2n not at all.
The ripple on vbn moves every cell's Gm at the tone. With those two couplings moved to ground in
a copy of the extracted netlist, HD2 fell to 0.0014% and THD to 0.069%. Both runs used a copy of
the thd deck that writes every node pair (not committed), with `signoff sim` at typical on the
netlists of commit 2b3e1e8, which the later commits do not change, the first with `--schematic`. A shield or a symmetric route of vbn in biquad1 would
remove it. The model carries the line and those couplings, so it gives the HD2 too.

| Figure at 200 mVpp, 30 MHz, code 7 | Typical | Slow | Fast |
|---|---|---|---|
| THD, transistors | 0.0904% | 0.1189% | 0.0730% |
| THD, model | 0.0793% | 0.1387% | 0.0645% |
| thd_error_db | -1.14 dB | +1.34 dB | -1.08 dB |

These come from the model bench (`thd_transistors_pct`, `thd_model_pct`, `thd_error_db`), each
figure from its own tone deck in one run, on commit 8ef22df: typical in the `make model-im3` run,
slow and fast from `signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1`.
Before the cross terms (commit 0703f7b) they read +0.30, +0.83 and -0.44 dB.

## Two-tone IM3

`scripts/model_records.py im3` on the cards of the model bench at typical on commit cfc497f (the
run in the last table of this section, not through `make model-im3`). Two equal tones at 29 and
31 MHz are swept in level, and IM3 is the larger of the products at 27 and 33 MHz, from a 1 us
window after 3 us. The input level is the differential amplitude of each tone at the source. The
intercept is extrapolated from the points whose IM3 grows at 3 dB per dB, here every point up to
-22 dBV.

| Output per tone | Input per tone | Each tone out | IM3 out | IM3 against tone |
|---|---|---|---|---|
| -46 dBV | -46.62 dBV | -46.05 dBV | -154.70 dBV | -108.65 dBc |
| -40 dBV | -40.62 dBV | -40.05 dBV | -136.96 dBV | -96.90 dBc |
| -34 dBV | -34.62 dBV | -34.05 dBV | -119.00 dBV | -84.94 dBc |
| -28 dBV | -28.62 dBV | -28.06 dBV | -100.97 dBV | -72.91 dBc |
| -22 dBV | -22.62 dBV | -22.06 dBV | -82.94 dBV | -60.88 dBc |
| -16 dBV | -16.62 dBV | -16.06 dBV | -64.84 dBV | -48.78 dBc |

The model gives an input intercept of 7.81 dBV and an output intercept of 8.37 dBV, differential
amplitude per tone, where the transistors' two-tone deck of the same bench run gives an input
intercept of 8.53 dBV from its one level. This record runs the model at reltol 1e-6, as the
bench's own model decks now do, and at -22 dBV it reads the bench's figure within 0.01 dB. On the
input cells before the resize (`make model-im3` on commit 8ef22df) the model gave 5.2 and 5.8
dBV, and the datasheet's im3 bench 5.5 and 5.9 dBV on the transistors (commit 65406fe, -28 and
-22 dBV a tone). The cubic terms are fitted at each block's swing in the filter, which the -16
dBV point exceeds, so that point extrapolates the fit.

### What sets the in-band products

The model's products in the band had read about 10.5 dB below the transistors', while its THD
and its products at 87 and 89 MHz agreed within 1 dB. The beat of the tones lies inside the
bandwidth of the CMFB loops, the tails' bias line and vcm, which the model does not carry, so
these were the first suspects. Earlier runs had already left them out: clamping the common mode
of every node pair to vcm with a bench-only 10 mS conductance, or holding vbn with 100 nF, left
the in-band products as they were, and a time step four times shorter read the same products to
0.01 dB (typical, decks not committed, netlists of commit 0703f7b). Holding vcm, vcm_hold, the
three bias lines and the integrating node of every CMFB loop with 100 nF each, bench-only, moved
them by 0.2 dB (-58.49 / -54.67 dBc against -58.64 / -54.49 dBc, the datasheet's im3 deck with
biquad1 as its schematic and the capacitors added in a copy that is not committed, typical, on
the netlists of commit 86f45a6).

The tone spacing separates a slow state from a block's own curvature, because a state slower
than the beat would make the products grow as the tones close in. On the transistors they do the
opposite (`make model-im3-transistors`, here three runs of the datasheet's im3 bench at typical,
code 7, -22 dBV out per tone, 1 us to settle, on commit e957113, biquad1 extracted):

| Tones | Products | Transistors, lower / upper | Model before the cross terms | Model |
|---|---|---|---|---|
| 29.5 and 30 MHz | 29 and 30.5 MHz | -58.88 / -58.18 dBc | -68.41 dBc (larger) | -58.30 / -57.23 dBc |
| 29 and 31 MHz | 27 and 33 MHz | -60.93 / -56.04 dBc | -67.37 dBc (larger) | -60.01 / -55.68 dBc |
| 26 and 34 MHz | 18 and 42 MHz | -73.97 / -51.18 dBc | -58.06 dBc (larger) | -72.19 / -51.13 dBc |

The model columns are `scripts/model_records.py im3-spacing` (commit 1dfa86f) on the cards of
the model bench at typical, before the cross terms from a run on commit 86f45a6 and with them
from the `make model-im3` run above.
The 29 and 31 MHz run with 1 us to settle reads the same -56.04 dBc as the datasheet's run with 3
us. With biquad1 as its schematic the transistors read -58.64 / -54.49 dBc (the datasheet's im3
bench with `--schematic` on commit 86f45a6, its record read by the im3 post of commit e957113),
so the layout does not set the products either.

Each transconductor was then run alone at its use, with its inputs and its outputs driven with
the whole filter's node phasors at the two tones (the model bench's uses deck, typical, on commit
8ef22df). The transistor cells' product currents, summed through the filter's transfer from
each node pair to the output, give -58.98 and -55.82 dBc, against -60.93 and -56.04 dBc from the
whole filter. The model's cells without the cross terms give -66.49 and -66.67 dBc the same way.
So the cells at their use account for the whole filter's products, and no state between them
adds to them.

| Use | Transistors at 27 / 33 MHz | Model without cross terms |
|---|---|---|
| gm_in, input of biquad1 | 30.8 nA at 176 deg / 31.9 nA at -173 deg | 49.5 nA at 113 deg / 43.0 nA at 122 deg |
| gm_damp1 | 21.2 nA at 102 deg / 20.5 nA at 86 deg | 15.5 nA at 116 deg / 16.3 nA at 101 deg |
| gm_cell, feedback of biquad1 | 90.2 nA at 75 deg / 91.7 nA at 54 deg | 73.3 nA at 40 deg / 75.2 nA at 25 deg |
| gm_cell, forward of biquad1 | 6.9 nA at 136 deg / 11.2 nA at 121 deg | 22.6 nA at 36 deg / 18.9 nA at 44 deg |
| gm_in, input of biquad2 | 82.2 nA at 156 deg / 76.7 nA at 131 deg | 104.7 nA at 111 deg / 104.2 nA at 89 deg |
| gm_damp2 | 24.9 nA at 158 deg / 27.2 nA at 125 deg | 18.8 nA at 174 deg / 22.4 nA at 141 deg |
| gm_cell, feedback of biquad2 (each of two) | 72.2 nA at 121 deg / 80.8 nA at 82 deg | 57.0 nA at 86 deg / 65.3 nA at 54 deg |
| gm_half, forward of biquad2 | 11.3 nA at 147 deg / 13.1 nA at 118 deg | 20.7 nA at 102 deg / 20.8 nA at 79 deg |

A cell driven at its inputs alone, or at its outputs alone, gives the model's products within
1 dB (earlier runs of a gm_cell, model records of commit 0703f7b). At its use, where both swing,
the products move by 2 to 10 dB and by 14 to 100 degrees. The pair's drains are the cell's outputs,
so the output swing changes the current that the square of the input steers. The model's
products cancelled between the cells where the transistors' do not.

`bw_gm` now carries two cross terms, in vd^2 vo and vd vo^2, each with a part in phase and one in
quadrature (model document). The bench fits them for each cell type by least squares over its
uses, on what the transistors' products exceed the model's. gm_cell has three uses and keeps 16%
of their excess unfitted at typical. A damping cell sees its input reversed at its output, so
both terms are one there, and the fit splits it evenly. With the terms the model's larger
product lies within 1 dB of the transistors' at all three spacings, though the terms are fitted
at 2 MHz only.

| Corner | Transistors, 27 / 33 MHz | Model, 27 / 33 MHz | im3_error_db |
|---|---|---|---|
| typical | -60.93 / -56.04 dBc | -60.01 / -55.68 dBc | +0.36 |
| slow | -49.02 / -45.03 dBc | -49.40 / -45.43 dBc | -0.40 |
| fast | -45.48 / -46.01 dBc | -45.70 / -46.44 dBc | -0.22 |

Typical is the model bench's own row (`model_im3`, in the `make model-im3` run above). At slow
and fast the model bench runs no transistor two-tone, so those columns are the datasheet's im3
bench (`signoff sim benches/datasheet/datasheet.toml im3 --corner CORNER --at level=-22 --at
settle=1u --at window=1u -j 1`, commit a17cdbf) against the model bench's `im3_model_dbc` on
commit 8ef22df, the figure in the last column their difference. The cross terms move the model's
products at 87 and 89 MHz from 1 dB of the transistors' to 3.5 dB below them at typical (-60.46
against -56.91 dBc), and its THD error from +0.25 dB (the model bench on commit 86f45a6) to
-1.14 dB, because the terms are fitted on the products in the band alone.

![IM3 against input level](model_im3.png)

### After the input cells were resized

The resized input cells (commit 3f9583e) lowered the transistors' in-band IM3 to -62.56 and
-61.83 dBc, and the model no longer followed. The runs below are all
`signoff sim signoff/baffle_wake.toml model --corner typical --samples 0 -j 1`, biquad1 extracted
and every other block schematic, code 7, -22 dBV out per tone. The transistor filter reads the
same in each of them, because the changes are to the fit and the model's decks alone.

| Commit | Change | Transistor cells summed, 27 / 33 MHz | Model, 27 / 33 MHz | im3_error_db |
|---|---|---|---|---|
| c81b190 | none | -60.21 / -59.61 dBc | -59.41 / -58.49 dBc | +3.34 |
| b465c7c | uses deck with each node pair's common mode | -62.17 / -60.80 dBc | -61.04 / -59.78 dBc | +2.05 |
| 070c3cc | model's decks at tight tolerances | -62.17 / -60.80 dBc | -61.93 / -60.30 dBc | +1.53 |
| cfc497f | cross terms weighed by the transfer to the output | -62.17 / -60.80 dBc | -62.50 / -60.89 dBc | +0.94 |

The first column sums the transistor cells' product currents in the uses deck through the
filter's transfer from each node pair to the output. The design note on the node pairs' common
mode gives the cause of each step and the runs outside the bench behind it. With every block as
its schematic the bench on commit b465c7c (with `--schematic`) read -60.06 / -59.22 dBc on the
transistor filter, -59.88 / -58.68 dBc for its cells summed and +1.40 dB for the row.

The rows `model_fc` and `model_thd` stayed met at every corner through these steps (the same
command with `--corner slow` and `--corner fast`, which was not run on commit c81b190):

| Commit | thd_error_db, typical / slow / fast | fc_error_pct, typical / slow / fast |
|---|---|---|
| c81b190 | -0.75 / not run / not run | 0.788 / not run / not run |
| b465c7c | +0.03 / +1.58 / -1.58 | 0.788 / 0.981 / 0.727 |
| 070c3cc | +0.03 / +1.56 / -1.75 | 0.788 / 0.981 / 0.727 |
| cfc497f | -0.23 / +1.98 / -1.46 | 0.788 / 0.981 / 0.727 |

The schematic run on commit b465c7c read fc_error_pct 0.303 and thd_error_db +2.74 at typical.

On commit cfc497f at each corner (model figures from the model, the others from the
transistors):

| Corner | fc_error_pct | thd_error_db | Transistors' IM3, 27 / 33 MHz | Model's IM3, 27 / 33 MHz | im3_error_db | CPU time |
|---|---|---|---|---|---|---|
| typical | 0.788 | -0.23 | -62.56 / -61.83 dBc | -62.50 / -60.89 dBc | +0.94 | 296 s |
| slow | 0.981 | +1.98 | not run | -47.74 / -44.35 dBc | not measured | 181 s |
| fast | 0.727 | -1.46 | not run | -44.98 / -45.40 dBc | not measured | 163 s |

The CPU time is the user time of the signoff sim, with three of these runs at once on the
machine. On commit c81b190 the same command at typical took 344 s, in part beside other runs, so
these figures carry a few tens of seconds of the machine's load. The uses deck alone takes 63 s at
typical against 37 s before, and the model's two-tone deck at its tighter tolerances runs in
under 3 s. At 87 and 89 MHz the model reads -61.74 dBc against the transistors' -60.27 dBc at typical.
The datasheet's im3 bench was not run on the resized cells, so the model's products at slow and
fast have no transistor figure to stand against.

## Long spectrum

`make model-spectrum`, typical. The model runs for 102 us with a 200 mVpp tone at 30 MHz at the
output, and the record from 2 us on (100 us, 3000 periods, 10 kHz bins) is read with a
Blackman-Harris window. The model's devices make no noise in a transient, so a seeded `trrandom`
source at the input adds white noise. It is sized so that the output density at 30 MHz equals the
transistors' own from the noise bench at typical (noise_nv_30mhz = 32.03 nV/rtHz, dr_db = 53.11 dB
on the transistors, in the same make run).

| Figure | Model |
|---|---|
| Tone | 199.93 mVpp |
| HD2 | -64.2 dBc |
| HD3 | -63.3 dBc |
| Mean noise density, 20 to 45 MHz | 28.5 nV/rtHz |
| Tone against noise, 20 to 45 MHz | 53.9 dB |

The noise figure agrees with the noise bench to 0.8 dB, because the noise was sized from it. HD2
and HD3 together make 0.093%, the model bench's THD at typical, against 0.090% on the
transistors.

## Wake against the transistors

`make model-wake`, each corner. The model runs the wake bench's own deck with the model in place
of the filter: the controller `wake_ctrl` in d_cosim, its enable pattern (four wakes, from the
power-down operating point and after sleeps of 0.1, 2 and 20 us) and its measurement
(`benches/wake_post.py`), so both figures include the controller's 2 to 3 clock periods. The
transistor figures are from the signoff run of the README's results table (commit 7c34673, biquad1
extracted).

| Corner | Model, worst of four | Model, each wake | Transistors | Status |
|---|---|---|---|---|
| typical | 200.0 ns | 166.7, 166.7, 200.0, 200.0 ns | 166.7 ns | one period late |
| slow | 200.0 ns | 166.7, 166.7, 200.0, 200.0 ns | 266.7 ns | two periods early |
| fast | 200.0 ns | 166.7, 166.7, 200.0, 200.0 ns | 200.0 ns | agrees |

The figure moves in whole periods of the 30 MHz tone (33.3 ns), so a small change of the envelope
moves it by a period. The model has no common-mode state. After the enable edge the node pairs'
common mode falls by up to 450 mV in the wake deck of the model bench and by up to 300 mV in a
1.7 us transistor run (first wake only, outside signoff, on the cells of commit 3ce1124), within
25 ns, and it takes about 400 ns to come back. We read this as the kicked tails drawing more than
the held loads give until the CMFB catches up. The model takes the effect of that only through
the fitted Gm share. At slow, where the CMFB settles slowest (370 ns after a 20 mV step), the
transistors' wake is the longest.
