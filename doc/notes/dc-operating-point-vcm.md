# Whole filter: no DC operating point where vcm is left to the divider

The review found that at slow every bench took its operating point from ngspice's transient
fallback. The fallback also appears now and then at typical (one of the six AC runs of the trim
search) and in the power-down state at slow (holdloop at code 15), so the DC solution is fragile
at every corner and not only at slow.

What was tried, each on the slow trim deck with `op` alone:

| Change | Result |
|---|---|
| vcm driven by an ideal source, or through 10 kohm or 100 kohm | converges in dynamic gmin stepping |
| vcm driven through 1 Mohm | fails like the divider |
| nodesets on vcm, vcm_hold, the CMFB integrators and the load gate lines | fails |
| nodesets on every node, from the fallback's solution | Newton converges directly |
| 1 Gohm from vcm_hold, the follower's tail node or the trim bottom plates to vss | fails |
| `rshunt`, `gmin`, `pivtol`, `itl1`, `gminsteps`, KLU | fails |
| constant reference current instead of the v(vdd)/vdd factor | fails |

A DC sweep of an ideal vcm from 0.75 V down shows the mechanism. Below about 0.62 V the CMFB
loops leave their range at slow, and with the v(vdd)/vdd factor on the reference the solution is
lost at 0.55 V; with a constant reference the sweep reaches 0.15 V, and below 0.1 V it fails again.
Gmin stepping starts with every node shunted to ground, so vcm, whose source resistance is about
0.7 Mohm, stays near zero until the shunts are far below the conductance of every other node. The
solver therefore has to pass through exactly the states where the CMFB is out of range, and it
loses the solution there. The floating vcm_hold in active mode is not the cause: tying it to vcm
or to ground through 1 Gohm changes nothing.

A nodeset only helps Newton's first iterations, and gmin stepping discards it, so a few nodesets
cannot mend this. What would: a vcm reference that the solver sees as stiff (a lower-impedance
source costs power-down current) or CMFB loops that keep a solution with vcm near zero. Neither
is done, so the fallback stays, with the v(vdd)/vdd factor on the reference and the 10 us
`optran` in the thd bench that it needs. The start-up bench shows from zero supply, with no
operating point at all, that the filter reaches its normal state at every corner.

One trial points the same way. With the CMFB master MM narrowed from 40 to 36 um, so that the
slow path stays inside its range at slow process, 1.08 V, 125 C, that crossing found its operating
point without the fallback; at 38 um it found none at all, not even with the fallback. The master
is unchanged for now (see cmfb_range_slow_hot on the pending list).
