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
