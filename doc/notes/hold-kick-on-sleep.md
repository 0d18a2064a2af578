# Hold: held level kicked when the filter goes to sleep

With the powerdown testbench reading the held level over a whole 40 us sleep, every integrating
node jumped +52 mV (typical), +64 mV (slow) and +42 mV (fast) above its active common mode when
the filter went to sleep, and the hold follower's class-A sink took about 18 us to pull it back.
In the DC power-down state at fast the follower's output sat 21 mV above vcm.

The kick came from the drivers. On sleep `run` fell faster than `run_b` rose, so the footers cut
the tails about a nanosecond before the headers cut the PMOS loads, and the loads charged the
held nodes meanwhile. Ideal edges with 3 ns of skew either way moved the nodes by about 170 mV,
so the skew alone explains the kick. The header driver XPO2 is now 100 um instead of 80 um, which
brings the two cut-off instants together. The kick is now +7 mV at typical, +25 mV at slow and
-27 mV at fast. The spread over corners stays, because the thick-oxide NMOS and PMOS thresholds
and drive strengths do not track.

The offset at fast came from leakage. At 1.32 V and 125 C the held nodes draw about 0.37 uA from
vdd, which left the follower's XM5 with 0.15 uA of the 0.5 uA sink, a low gm and a loop gain of
22 dB. The sink stack is now three units (1 uA at fast, 125 C) and XM5 is twice as wide, so the
offset there is 7 mV and the power-down current rises from 2.4 to 3.0 uA.

These figures come from `signoff sim signoff/baffle_wake.toml powerdown --corner CORNER` on the
schematic (hold_error_mv 7.4 mV typical, 24.8 mV slow, 28.3 mV fast, with the recalibrated gm_in).
The 20 mV aim is not met at slow and fast. Wider and faster output stages on both `run` and `run_b`
were tried and moved the three corners apart again, the fast corner most, so the spread is set by
the driver devices and not by their edge rate alone.

The faster `run_b` also deepens the dip of the CMFB gate lines on sleep, which the powerdown bench
prints as vcmfb_hold_error_mv (34, 58 and 88 mV, no row), and which is on the pending list.

The follower's feedback input is now a port of its own (`sense`), tied to vcm_hold in `bpf`, so
that the holdloop testbench can break the loop in place. With the larger output stage its phase
margin is 56 degrees at slow and code 0, the lowest of the three corners.
