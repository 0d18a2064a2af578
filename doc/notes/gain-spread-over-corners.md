# Gain at 30 MHz: spread over corners from the core, centred by the input cells

The first cut read -0.27 dB at typical, +0.35 dB at slow, -1.32 dB at fast and -1.08 dB at slow
process, 1.08 V, 125 C, so fast was 0.19 dB from the limit before any layout parasitics.

The trim bench now splits the gain at the chosen code between the filter core (input to the
second biquad's band-pass node) and the output buffer. The buffer reads -1.39 dB at typical,
-1.41 dB at slow and -1.44 dB at fast, and -1.73 dB at the slow-hot crossing. The design code
takes 0.87 (-1.21 dB), and the typical calibration absorbs that 0.18 dB. The core reads +1.12 dB,
+1.76 dB, +0.11 dB and +0.65 dB at the same four points. So nearly all of the spread is the core,
where the node losses follow Gm/go of the cells (about 12, see the pending list) and fall with
temperature, while the damping cells are set for the typical losses.

The input cells are now calibrated to +0.2 dB at typical instead of 0 dB, which centres the
span. gm_in goes from 1.721 to 1.769 mS, and its headers, footers and tails gain one finger each.
With that, the gain reads +0.19 dB (typical), +0.82 dB (slow), -0.88 dB (fast) and -0.62 dB
(slow-hot), from `signoff sim signoff/baffle_wake.toml trim --corner CORNER` on the schematic. The
span of 1.7 dB itself is unchanged, so the aim of ±0.75 dB is missed by about 0.1 dB at slow and
fast. Narrowing it needs a higher Gm/go in the cells.

## Centred again on the drawn biquad1

With biquad1 extracted into the filter, the gain over the rows read +0.10 dB (typical), +0.60 dB
(slow), -1.04 dB (fast), -0.72 dB (slow, 125 C), +0.93 dB (fast, -40 C) and -1.71 dB at fast
process, 1.08 V, 125 C, where the row `gain_fast_low_supply` failed (signoff run in .ci/run on
commit d9be738). The drawn node wiring lowers every corner by a similar amount, so the span stays
near 2.6 dB and the cure is to centre it again rather than to narrow it. The calibration now
starts from that extracted typical run (gm_in 1.769, +0.10 dB) and aims at +0.49 dB, which puts
gm_in at 1.809. Runs after it, `signoff sim signoff/baffle_wake.toml trim --corner CORNER` with
biquad1 extracted: +0.46 dB (typical), +0.97 dB (slow), -0.69 dB (fast), -0.37 dB (slow, 125 C)
and -1.36 dB (fast, 1.08 V, 125 C). The margin at the low end is 0.14 dB; the design aim of
±0.75 dB still needs a higher Gm/go in the cells.
