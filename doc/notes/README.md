# Design notes

One note a design failure met on the way, with its cause and fix.

| Note | Block |
|---|---|
| drivers-thick-oxide-logic.md | drivers |
| buffer-follower-length.md | buffer |
| slow-operating-point.md | testbench fixture, whole filter |
| thd-unsettled-fallback.md | thd testbench |
| hold-kick-on-sleep.md | drivers, hold |
| gain-spread-over-corners.md | gm_in, design code |
| dc-operating-point-vcm.md | hold, cmfb, testbench fixture |
| crossing-operating-points.md | cmfb, powerdown and trim testbenches |
