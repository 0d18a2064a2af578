# Whole-circuit benches: controller as transistors too slow, and d_cosim starts once

With the routed controller as the kit's standard cells in the powerdown bench, the run at typical
did not finish within signoff's 30-minute limit on a run. A 1 us slice of the same deck took 114 s
for 4148 time points, about 27 ms a point, where the wake deck without the controller takes about
8 ms a point (95 s for 12513 points over 3 us). Its cells bring several hundred PSP devices,
and every time step of the 42 us run evaluates them, active or not.

The fix runs the controller in ngspice's d_cosim with Icarus in the wake, powerdown and startup
benches, with real bridge edges, and takes its `dvdd` current in power-down from a short run of its
transistor netlist with the drivers at the same corner (`benches/powerdown_bench.py`). XSPICE also
cuts trtol from 7 to 1 for the whole circuit once a bridge is in it. `.option xtrtol=7` keeps the
filter's step control as it was without the controller.

The first d_cosim runs then met a second failure. A deck that ran an operating point, then `reset`
and a transient, or two transients with `reset` between them, printed "This VVP simulation has
already run and can not be reused", and the controller had no ports in the second analysis, so
the filter never woke. Icarus starts once in an ngspice run. The powerdown deck now takes its DC
power-down state from the first point of its transient, and the start-up bench runs its two
power-on cases as two decks.

With the controller in the wake bench, the worst wake at ss, 1.08 V, 125 C read 566.7 ns from `en`
(after the 20 us sleep), so the filter's own part was up to about 505 ns, past the 500 ns at which
`ready` rose (16 clock periods after `filter_en`). `ready` now rises after 24 periods (750 ns),
which takes a fifth count bit and 0.14 uA more leakage at fast.
