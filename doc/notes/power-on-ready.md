# wake_ctrl: ready before the output on a power-on inside the supply ramp

The startup bench's first case releases `rst_n` at 7 us of a 10 us ramp, 0.7 of the supply, with
`en` high and the clock running. The controller then enables the filter 5 periods later and
raises `ready` 24 periods after that, about 0.91 us after reset, while the supply is still at
about 0.78 of its final value. At typical the output is already within 1 dB of its final level
then (margin 108.6 ns). At slow (ss, 1.08 V, -40 C) the filter gives no output until the supply
reaches about 1.0 V, and it settles at 9.35 us, so `ready` rose 1457.8 ns before it. At fast
(ff, 1.32 V, 125 C) `ready` rose 191.6 ns early (`signoff sim signoff/baffle_wake.toml startup
--corner slow` and `--corner fast`, `--samples 0`, commit b565684, biquad1 extracted).

The cause is that `ready` counts clock periods from `filter_en`, and the filter's settling during
a ramp follows the supply, not the clock. The count that covers a wake (24 periods) cannot cover
a supply that is still below the filter's range, and no fixed count can, because the ramp time is
the chip's. With `ready` after 128 periods the same slow run read a margin of 1791.5 ns, but that
count delays `ready` on every wake and takes two more flops of leakage in power-down.
With reset released at 0.9 of the supply (9 us) and the count of 24, the margins were
408.5 ns at slow and 608.3 ns at fast.

The fix is not made yet. The two ways out are a rule that `rst_n` is released only once the
supply is within its operating range, which the power-on reset of the chip must then meet, or a
supply-good input from the analog side that holds `ready` low.

Later, the signoff run in .ci/run on a clean clone of commit 4160d1f (biquad1 extracted, the rest
schematic, the controller in d_cosim), which carries the CMFB's
range repair and start-up records that end 5 us after the ramp in place of 15 us (to save CI
time), read margins of -158.0 ns at typical, -1457.8 ns at slow and -424.8 ns at fast. The
settling instant lies on the slow rise of the envelope with the supply: at typical the envelope
climbs only about 8 mVpp per us where it crosses the 1 dB bound, so a change of 1 to 2 mVpp in the
final envelope that the record ends on moves the instant by some 100 to 250 ns. Which of the two
changes moved it was not run apart. The sign at typical is therefore not a figure to rely on
either way: the row misses while `ready` counts periods inside a ramp.
