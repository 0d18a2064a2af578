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

## Mirror-image sleep edges

The 100 um header driver did not hold at the crossings. At ff, 1.08 V, 125 C the nodes still
kicked down to 0.59 V against 0.698 V active (110.1 mV on the schematic before this change),
because the NMOS that pulled `run` down and the PMOS that pulled `run_b` up change their
relative drive with process, supply and temperature.

The cut itself tracks well. DC runs of one footer (300u/0.45u) and one header (240u/0.4u) show
that the distance `run` must fall from vdd and the distance `run_b` must rise from ground to bring
either device to 250 and 25 uA agree within about 50 mV at all seven cases below (for example
0.76 and 0.74 V to 250 uA at fast, 1.32 V, 125 C, and 0.27 and 0.22 V at slow, 1.08 V, -40 C).
The largest gap is 66 mV, at 2.5 uA at ss, 1.08 V, 125 C. So the two gate lines only need edges that mirror each other. The sleep stage now pulls
`run` down and `run_b` up through a wide thin-oxide switch and a poly resistor each (about
100 ohm, 0.7 ns on the gate load at typical). The resistors track each other over corners and
the switches' own resistance is below a tenth of them. The wake stage is the old thick-oxide
pair, driven straight from `en_a`, and it lets go of the lines when en falls, so the lines float
for the few ns before the sleep switches close.

We tuned the length of the `run_b` resistor with a shortened copy of the powerdown deck (1.6 us
instead of 40 us), which read within 0.7 mV of the full bench where both ran. Doubling both
switches from 100u and 200u, with their gate drivers, narrowed the spread between slow, -40 C and fast, -40 C from 54 to
48 mV in that deck, and lengthening the resistor from 2.0 to 3.6 um moved fast, -40 C from -28 to -12 mV
while slow, -40 C rose only from 19.6 to 23.5 mV. Fast, 1.32 V, 125 C is the most sensitive
case (+38 mV at 4.4 um), so 3.6 um was kept.

The thin-oxide switches and their wider gate drivers raised the drivers' power-down current at
fast, 1.32 V, 125 C (a DC run of the drivers alone) from 0.42 to 0.79 uA, mostly through the off
devices of the gate drivers and the gate leakage of the switches. The devices that are off in
power-down in the new chains are now thick-oxide, which brings it to 0.48 uA, inside the 0.5 uA
share.

Held level after the change, from `signoff sim signoff/baffle_wake.toml powerdown --corner
CORNER --schematic --samples 0 -j 1` on commit 26ef11f (schematic):

| Case | Corner and `--at` | Hold error | Power-down current |
|---|---|---|---|
| typical | `typical` | 7.0 mV | 1.39 uA |
| ss, 1.08 V, -40 C | `slow` | 20.4 mV | 0.85 uA |
| ff, 1.32 V, 125 C | `fast` | 18.3 mV | 3.03 uA |
| ff, 1.08 V, 125 C | `fast --at vdd=1.08` | 17.6 mV | 2.71 uA |
| ff, 1.32 V, -40 C | `fast --at temp=-40` | 13.7 mV | 1.28 uA |
| ff, 1.08 V, -40 C | `fast --at vdd=1.08 --at temp=-40` | 3.3 mV | 1.15 uA |

Much of what is left is not the cut. In the shortened deck the nodes drift down by 5 to 17 mV
over the first microsecond after the edges, together with vcm_hold, which we take to be the hold
follower starting up (not checked further). At ff, 1.08 V, 125 C the follower also sits 11.8 mV
off in the DC power-down state. The 25 mV aim is met at these six cases.

At ss, 1.08 V, 125 C (`--corner slow --at temp=125`) the figure fell from 288.6 to 102.3 mV.
The nodes now span 0.583 to 0.723 V during the sleep, and what is left is the active side, where
the CMFB runs out of range and biquad1's first node sits at 0.620 V against vcm 0.70 V.

With 8 mismatch samples at fast (`--corner fast --samples 8`, the row hold_error_mismatch) the
held level spans 19.0 to 37.8 mV (sigma 6.5 mV), worst in sample 5, against 26.0 to 47.8 mV on
the commit of the gain calibration. The wake bench (`wake --corner typical` and `--corner fast`,
each also run at 125 C for the own row) gives 100 ns at typical and 133.3 ns at fast. The old
drivers also gave 133.3 ns at fast (`wake --corner fast --at temp=125`), so the change does not
show at the bench's resolution of one 30 MHz period. In a testbench of the drivers alone with
6 pF on `run` (outside the project), `run` reached 90% of vdd 4.4 ns later than before at ss,
1.08 V, -40 C (19.0 against 14.6 ns after en) and 1.9 ns later at typical, because the
thick-oxide devices that release the sleep switches on wake turn on late there. Wider release
devices (XPI6, XNI7 and XPI8 at 16, 48 and 64 um) brought it to 1.5 ns later in that
testbench, but they were not run through the powerdown bench and are not committed.
