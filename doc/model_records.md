# Records on the model

These runs are too long for CI, so they run the Verilog-A model alone, on the cards that the model
bench fitted at the corner. Each make target runs the model bench first
(`signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1`), copies its
`model_cards.spice`, then calls `scripts/model_records.py`. Every figure below comes from the
model unless it is marked as a transistor figure. All of them ran at code 7 with
`make -j2 model-im3 model-spectrum model-wake` on commit 0703f7b.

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
| THD, transistors | 0.0898% | 0.1169% | 0.0722% |
| THD, model | 0.0930% | 0.1286% | 0.0687% |
| thd_error_db | +0.30 dB | +0.83 dB | -0.44 dB |

These come from the model bench in the same make run (`thd_transistors_pct`, `thd_model_pct`,
`thd_error_db`), each figure from its own tone deck in one run.

## Two-tone IM3

`make model-im3`, typical. Two equal tones at 29 and 31 MHz are swept in level, and IM3 is the
larger of the products at 27 and 33 MHz, from a 1 us window after 3 us. The input level is the
differential amplitude of each tone at the source. The intercept is extrapolated from the points
whose IM3 grows at 3 dB per dB, here every point up to -22 dBV.

| Output per tone | Input per tone | Each tone out | IM3 out | IM3 against tone |
|---|---|---|---|---|
| -46 dBV | -46.67 dBV | -46.06 dBV | -161.08 dBV | -115.02 dBc |
| -40 dBV | -40.67 dBV | -40.06 dBV | -142.42 dBV | -102.36 dBc |
| -34 dBV | -34.67 dBV | -34.06 dBV | -124.52 dBV | -90.46 dBc |
| -28 dBV | -28.67 dBV | -28.06 dBV | -106.55 dBV | -78.49 dBc |
| -22 dBV | -22.67 dBV | -22.05 dBV | -88.58 dBV | -66.52 dBc |
| -16 dBV | -16.67 dBV | -16.05 dBV | -70.71 dBV | -54.66 dBc |

The model gives an input intercept of 10.6 dBV and an output intercept of 11.2 dBV, differential
amplitude per tone (12.4 and 13.0 dBV before the distortion terms). The intercept moved far less
than the single-tone HD3 did, because the products at 27 and 33 MHz lie in the band: the cells'
cubic charge gives a current in proportion to the product's frequency, three times less at 27
MHz than at the 90 MHz harmonic. The cubic terms are fitted at each block's swing in the filter,
which the -16 dBV point exceeds, so that point extrapolates the fit.

The transistors do not agree with this intercept. Two runs of the whole transistor filter with
the record's two tones at -22.67 and -28.67 dBV per tone at the source (typical, code 7, 4 us, the
same 1 us window) read the in-band products 8 to 10 dB above the model's, while the products at 87
and 89 MHz agree within 1 dB. They ran with `signoff sim` on a deck that is not committed (the
fixture's pins with the two tones of the record in place of the tone, biquad1 extracted), on the
netlists of commit 0703f7b.

| Output per tone | IM3 at 27 / 33 MHz, transistors | IM3 at 27 / 33 MHz, model | 87 / 89 MHz, transistors | 87 / 89 MHz, model |
|---|---|---|---|---|
| -22 dBV | -61.3 / -56.5 dBc | -66.7 / -66.5 dBc | -66.1 / -57.4 dBc | -66.6 / -57.5 dBc |
| -28 dBV | -71.7 / -68.2 dBc | -78.5 dBc (larger) | -79.0 / -70.0 dBc | |

From the larger product the transistors give an input intercept of 5.5 dBV and an output
intercept of 5.9 dBV at both levels, so their IM3 is third order, and the datasheet should quote
these rather than the model's. The excess already shows at biquad1's nodes (-57 to -60 dBc
against -66 to -71 dBc in the model). A gm_cell alone with its outputs held at vcm gives the
model's in-band products within 1 dB (19.8 and 23.7 nA against 20.5 and 24.6 nA predicted at 73
mV per tone). The same gm_cell with its outputs driven alone gives the model's products too
(4.03 nA against 4.1 nA), and with inputs and outputs driven together the products stay within
1 dB of the sum.
A transistor run with a time step four times shorter read the same products to 0.01 dB, so they
are not a numerical effect of the beat. Clamping the common mode of every node pair to vcm with a
bench-only 10 mS conductance left them as they were, and so did holding vbn with 100 nF, which
removed every second-order product. The mechanism therefore acts on the products in the band
only, across blocks, and is not found yet. It is not in the model, so the model's IM3 in the band
is 8 to 10 dB low. All of these runs were outside CI, at typical, on decks that are not committed.

The datasheet's im3 bench (`benches/datasheet/im3.sp` with `benches/im3_post.py`, run by
`make build/datasheet/im3.log`) now makes the transistor check on committed decks, with the
second tone as a current into each input through the source's 25 ohm. On commit 65406fe (the
cells of 4160d1f, biquad1 extracted, typical, code 7) it read -67.8 dBc at -28 dBV and -56.0 dBc
at -22 dBV of output per tone, an input intercept of 5.5 dBV and an output intercept of 5.9 dBV,
and -69.5 and -56.9 dBc at 87 and 89 MHz: the model's in-band products are about 10.5 dB low.

![IM3 against input level](model_im3.png)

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
