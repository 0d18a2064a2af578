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

The two ways out were a rule that `rst_n` is released only once the supply is within its
operating range, which the power-on reset of the chip must then meet, or a supply-good input
that holds `ready` low.

Later, the signoff run in .ci/run on a clean clone of commit 4160d1f (biquad1 extracted, the rest
schematic, the controller in d_cosim), which carries the CMFB's
range repair and start-up records that end 5 us after the ramp in place of 15 us (to save CI
time), read margins of -158.0 ns at typical, -1457.8 ns at slow and -424.8 ns at fast. The
settling instant lies on the slow rise of the envelope with the supply: at typical the envelope
climbs only about 8 mVpp per us where it crosses the 1 dB bound, so a change of 1 to 2 mVpp in the
final envelope that the record ends on moves the instant by some 100 to 250 ns. Which of the two
changes moved it was not run apart. The sign at typical is therefore not a figure to rely on
either way: the row misses while `ready` counts periods inside a ramp.

## Fix: supply_good

The controller now has the input `supply_good` from the chip's supply supervisor, joined with
`rst_n` into one reset, so the controller stays in reset until the supply reaches the
supervisor's threshold and the filter wakes from its power-down state on a supply within its
working range. The controller document gives the requirement on the supervisor (rising and
falling threshold within 1.04 to 1.08 V, fall within 20 ns) and the reasons for an input
rather than a detector of the IP's own. The supply floor bench found that the gain at 30 MHz
stays within 1 dB of its value at the corner's supply down to 1.02 V at slow, the highest floor
of the five corners and crossings run, and that an NMOS threshold detector would move by about
±0.35 V over the corners (`signoff sim signoff/baffle_wake.toml supply_floor --corner CORNER`,
`--samples 0`, commit 7e1705c, biquad1 extracted, the rest schematic).

The startup benches now drive `supply_good` as a supervisor at the bottom of its window would:
it rises as the ramp crosses 1.04 V with no delay, and in the dip it falls 20 ns after the
supply crosses 1.04 V on the way down. They also power up at the code that the trim search
chooses at the corner, as the wake bench does, where they used code 7 at every corner before.
The reference current in these benches comes up with the supply and holds its value from
1.0 V up, where it used to follow the supply all the way to its final value. With a reference
that followed the supply through a dip from 1.32 V, the dip bench at fast read 91 ns of `ready`
high on an output already 1.04 dB low at 1.07 V, because the filter's Gm followed the reference
down (`brownout --corner fast`, on commit ffc4d9c).

The power-on case with reset released at 0.7 of the ramp is unchanged: `rst_n` still rises at
7 us. The filter now wakes 4 to 5 periods after `supply_good` rises, and `ready` rises 24
periods after that, once the supply is near its final value.
The margin of the power-on case now reads (`signoff sim signoff/baffle_wake.toml startup
--corner CORNER`, `--samples 0`, biquad1 extracted, the rest schematic, the controller's RTL in
d_cosim):

| Corner | Code | `ready` margin, reset at 0.7 of the ramp | Worst of the three cases | Commit |
|---|---|---|---|---|
| typical | 7 | 631.2 ns | 629.5 ns | 33c1214 |
| slow | 4 | 500.0 ns | 500.0 ns | db08747 |
| fast | 7 | 583.3 ns | 583.3 ns | db08747 |
| ss, 1.08 V, 125 C | 1 | 533.4 ns | 533.4 ns | db08747 |
| ff, 1.32 V, -40 C | 15 | 616.6 ns | 595.9 ns | 33c1214 |

So `ready_margin_startup` is met at every corner and both crossings, against -1457.8 ns at slow
before. In the dip to 0.85 V with `en` high (`brownout`), `ready` falls 20 ns after the supply
crosses 1.04 V, stays low through the dip, and rises again 614 to 682 ns after the output has
settled at typical, slow and fast, with no time of `ready` high on an output more than 1 dB off.
