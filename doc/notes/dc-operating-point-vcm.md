# Whole filter: no DC operating point where vcm is left to the divider

The review found that at slow every bench took its operating point from ngspice's transient
fallback. The fallback also appeared now and then at typical (one of the six AC runs of the trim
search) and in the power-down state at slow (holdloop at code 15), so the DC solution was fragile
at every corner and not only at slow.

## Cause

Gmin stepping starts with every node shunted to ground. vcm, fed from the high-value string
through about 0.7 Mohm, stays near zero until the shunts are far below the conductance of every
other node, so the solver has to pass through exactly the states where the CMFB loops are out of
range, and it loses the solution there. A DC sweep of an ideal vcm from 0.75 V down shows the loops
leaving their range below about 0.62 V at slow. The floating vcm_hold in active mode is not the
cause: tying it to vcm or to ground through 1 Gohm changed nothing.

## Fix

The hold cell now has a second vcm divider for active mode: 37 rppd units of about 2.1 kohm with
the same 24/37 tap, 18 kohm Thevenin, switched in at both ends by thick-oxide switches. It draws
about 10 uA at slow, 15 uA at typical and 19 uA at fast in active mode and nothing in power-down,
where the high-value string keeps vcm as before. Both switches take their gates from one sharp
local edge made from run. With it every bench at the three corners finds its operating point in
Newton or dynamic gmin stepping (operating points at the three corners with `op` alone).

What the string changes elsewhere, from the operating points and the runs named in the design
review:

| Effect | Figure |
|---|---|
| vcm, active, against the high-value string alone | -0.4 mV (slow), -0.2 mV (typical), +0.2 mV (fast) |
| vcm in power-down against active, fast, 125 C | +2.0 mV, from the top switch's leakage |
| vcm on sleep, slow process, 1.08 V, 125 C | +8 / -7 mV for a few tens of nanoseconds |
| power-down current, fast | unchanged within 0.01 uA |

## What did not work

Each trial ran the whole filter with `op` alone at slow, or the powerdown deck where named.

| Change | Result |
|---|---|
| vcm driven by an ideal source through 48 kohm or 300 kohm | converges |
| vcm driven by an ideal source through a ladder of 24 units of 2 kohm (48 kohm) | fails |
| switched string of 37 units of 5.7 kohm (48 kohm Thevenin) | fails |
| switched string of 37 units of 2.9 kohm or less | converges |
| nodesets on vcm, vcm_hold, the CMFB integrators and the load gate lines | fails |
| `rshunt`, `gmin`, `pivtol`, `itl1`, `gminsteps`, KLU | fails |
| a thin-oxide switch between the string's tap and vcm, to open the tap in power-down | fails, and leaks 3 mV into vcm at fast, 125 C |
| top switch 80u instead of 40u | vcm 4.4 mV higher in power-down at fast, 125 C |
| top switch gated through one inverter from run, bottom switch from run | vcm kicked +83 mV on sleep at slow, 125 C, and the follower carried it onto every held node |

The ladder trials show what matters: every node of a ladder carries its own shunt, so a string of
13 units above the tap attenuates far more under gmin stepping than one resistor of the same
total. A single 300 kohm converges, the 48 kohm ladder does not. That sets the unit value rather
than the Thevenin resistance.

## Still open

At the crossing of slow process, 1.08 V and 125 C some operating points still need the fallback.
There the CMFB's slow path is out of range (see cmfb_range_slow_hot on the pending list), and with
the master MM narrowed from 40 to 36 um that crossing found its operating point in source
stepping. The narrower master is not taken, because it kicked every held node by +45 mV at
typical and +42 mV at fast on sleep (7 and 28 mV with 40 um), and the cmfb phase margin fell from
60.5 to 56.1 degrees at fast.

The mismatch samples of the thd bench at slow are not all solved either: samples 3 and 5 of 8
find the first operating point and then lose two and one of the later ones (other trim codes),
which come from the fallback. For sample 5 the default fallback (100 ns steps, no supply ramp)
then stops with "timestep too small"; with the thd bench's ramped `optran` set before the code
search instead of after it, that operating point was found in one trial. The v(vdd)/vdd factor on the reference and the `optran`
line of the thd bench stay for these cases.

In power-down the switched string is off and vcm is on the high-value string alone again. With
the v(vdd)/vdd factor removed, the holdloop bench's power-down state at slow lost its operating
point and its fallback stopped with "timestep too small"; with the factor kept it converges
directly. The factor is removed from the cmfb bench alone.

## The floating vcm_hold, second look

With the mirror-image sleep edges in the drivers, the trim bench at slow process, 1.08 V, 125 C
lost its operating point at code 11 and the default fallback stopped with "timestep too small",
so `thd_slow_hot` and `gain_slow_hot` gave no figure (signoff run in .ci/run on commit de544fe).
A ramped `optran` before the code search did not help. The operating point of the active state
showed vcm_hold at 1.03 V: with the follower off it floats, set only by the leakage of the hold
switches. The hold cell now ties it to vcm in active mode through a PMOS switch (2u/0.13u) gated by
the local edge that switches the active divider.

Trials, each the whole filter with `op` alone, at nine conditions (typical at 27, 125 and -40 C
and at 1.08 V; slow at -40 and 125 C; fast at 125 and -40 C and at 1.08 V, 125 C) in power-down
and at codes 0, 7, 11 and 15:

| Tie | Result |
|---|---|
| none | source stepping at slow, 125 C in every active state; the trim bench's code search lost code 11 there |
| NMOS and PMOS transmission gate | gmin stepping everywhere except the power-down state at slow, -40 C (transient fallback) |
| NMOS alone, or both at 0.5 um length | one of eight trial cases to the fallback |
| PMOS alone | dynamic gmin stepping in all 45 cases; taken |

The earlier finding that a 1 Gohm tie changed nothing stands for that resistance: the switch ties
vcm_hold through a few kilohms, far below the leakage path.

With the tie, the cmfb bench at slow, code 0, went to the fallback once (signoff run in .ci/run on
commit d9be738), where it had converged without the tie. The cmfb bench was the one deck whose
reference had no v(vdd)/vdd factor; with the factor, as in the shared fixture, it converges in
gmin stepping at typical, slow and fast (`signoff sim signoff/baffle_wake.toml cmfb --corner
CORNER`).

One more trial, not taken: a PMOS (0.5u/0.13u) in each capacitor bank parking each trim unit's
bottom plate at vcm_hold while its switch is off, because at code 0 all 32 plates float at DC. It
converged everywhere in the op-alone trials, but it costs the filter its gain: each off unit then
reaches vcm_hold through some tens of kilohms, comparable with its own reactance at 30 MHz, and
vcm_hold is shared by both sides of every node. The gain at 30 MHz fell from +0.10 to -1.75 dB at
typical and from -1.04 to -3.05 dB at fast (`signoff sim signoff/baffle_wake.toml trim --corner
CORNER`, biquad1 drawn with the extra devices). A plate pull weak enough not to load the node
(some hundreds of megohms) would not help Newton more than the junction leakage does.
