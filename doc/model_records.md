# Records on the model

These runs are too long for CI, so they run the Verilog-A model alone, on the cards that the model
bench fitted at the corner. Each make target runs the model bench first
(`signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1`), copies its
`model_cards.spice`, then calls `scripts/model_records.py`. Every figure below comes from the
model unless it is marked as a transistor figure. All of them ran at code 7 with
`make model-im3 model-spectrum model-wake` on commit 37ede41, and gave the same figures as the
script called by hand on the cards of commit 1661ef7.

## Two-tone IM3

`make model-im3`, typical. Two equal tones at 29 and 31 MHz are swept in level, and IM3 is the
larger of the products at 27 and 33 MHz, from a 1 us window after 3 us. The input level is the
differential amplitude of each tone at the source. The intercept is extrapolated from the points
whose IM3 grows at 3 dB per dB, which here is every point up to -22 dBV.

| Output per tone | Input per tone | Each tone out | IM3 out | IM3 against tone |
|---|---|---|---|---|
| -46 dBV | -46.67 dBV | -46.06 dBV | -164.19 dBV | -118.13 dBc |
| -40 dBV | -40.67 dBV | -40.06 dBV | -146.19 dBV | -106.13 dBc |
| -34 dBV | -34.67 dBV | -34.06 dBV | -128.19 dBV | -94.13 dBc |
| -28 dBV | -28.67 dBV | -28.06 dBV | -110.18 dBV | -82.12 dBc |
| -22 dBV | -22.67 dBV | -22.05 dBV | -92.16 dBV | -70.11 dBc |
| -16 dBV | -16.67 dBV | -16.03 dBV | -74.08 dBV | -58.05 dBc |

The model gives an input intercept of 12.4 dBV and an output intercept of 13.0 dBV, differential
amplitude per tone. The cubic terms are fitted over ±200 mV at each cell's input. The node
voltages of the two-tone peak reach that range at about -22 dBV per tone at the output, so the
-16 dBV point extrapolates the fit. The intercept itself lies far outside the supply and says only
how the third-order term scales.

![IM3 against input level](model_im3.png)

## Long spectrum

`make model-spectrum`, typical. The model runs for 102 us with a 200 mVpp tone at 30 MHz at the
output, and the record from 2 us on (100 us, 3000 periods, 10 kHz bins) is read with a
Blackman-Harris window. The model's devices make no noise in a transient, so a seeded `trrandom`
source at the input adds white noise. It is sized so that the output density at 30 MHz equals the
transistors' own from the noise bench at typical (noise_nv_30mhz = 32.03 nV/rtHz, dr_db = 53.11 dB
on the transistors).

| Figure | Model |
|---|---|
| Tone | 200.00 mVpp |
| HD2 | -89.9 dBc |
| HD3 | -82.8 dBc |
| Mean noise density, 20 to 45 MHz | 28.5 nV/rtHz |
| Tone against noise, 20 to 45 MHz | 53.9 dB |

The noise figure agrees with the noise bench to 0.8 dB, because the noise was sized from it. The
distortion does not agree. HD3 of -82.8 dBc is 0.0073%, against a THD of 0.090% on the
transistors at typical (thd row, signoff run on commit 03cc706). The model carries only the cells'
cubic terms, and those are small at typical (c3 of +0.015 /V^2 for gm_cell, -0.021 for
gm_damp1). The buffer is linear in the model, and it is likely to give most of the transistors'
distortion. HD2 at -90 dBc is the noise in the harmonic's bins, since the model is odd.

## Wake against the transistors

`make model-wake`, each corner. The model runs the wake bench's own enable pattern (four wakes,
from the power-down operating point and after sleeps of 0.1, 2 and 20 us) and its measurement
(`benches/wake_post.py`). The transistor figures are from the signoff run on commit 03cc706,
biquad1 extracted.

| Corner | Model, worst of four | Model, each wake | Transistors | Status |
|---|---|---|---|---|
| typical | 100.0 ns | 100.0, 66.7, 100.0, 100.0 ns | 66.7 ns | one period late |
| slow | 100.0 ns | 100.0 ns each | 166.7 ns | two periods early |
| fast | 100.0 ns | 100.0, 66.7, 100.0, 100.0 ns | 100.0 ns | agrees |

The figure moves in whole periods of the 30 MHz tone (33.3 ns), so a small change of the envelope
moves it by a period. At typical the model's second period after the enable edge is 1.68 dB
below its final envelope, against 0.90 dB on the transistors (first wake only, a 1.7 us run of the
transistor filter outside signoff, on the cells of commit 3ce1124, which the model commits do not
change), so the model misses the 1 dB window by one period. Without the
bias-line kick the model's second period is 0.41 dB low and the wake reads 66.7 ns.

The model has no common-mode state. After the enable edge the node pairs' common mode falls by up
to 450 mV in the wake deck of the model bench and by up to 300 mV in the same 1.7 us transistor
run, within 25 ns, and it takes about 400 ns to come back. We read this as the kicked tails
drawing more than the held loads give until the CMFB catches up. The model takes the effect of that only through the fitted Gm share. At slow,
where the CMFB settles slowest (370 ns after a 20 mV step), the transistors take two periods
longer than the model.
