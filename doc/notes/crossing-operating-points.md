# Testbenches: no operating point at some supply crossings

At the crossings of the supply and temperature ranges, three benches found no DC operating point
on the schematic of commit ae8ab5d. Gmin and source stepping failed, and ngspice's transient
fallback (100 ns steps for 10 us, no supply ramp) stopped with "timestep too small".

| Bench | Crossing | Seen |
|---|---|---|
| cmfb | ff, 1.08 V, 125 C | singular matrix at the hold divider nodes (xho.div5, xho.div28), then the log filled with resistor-model warnings for 11 minutes |
| powerdown | ss, 1.08 V, -40 C, input common mode 30 mV below vcm | no figure at all; 30 mV above vcm converged |
| trim | ff, 1.08 V, -40 C | found on ff73e4b, where an own row at -40 C carried its temperature into a low-supply run |

A copy of the cmfb deck with the thd bench's supply-ramped fallback (`optran 1 1 1 0.5n 10u 1u`)
converged and gave a sane first loop (30 dB, 11 MHz, 80 degrees), so the circuit has an
operating point there. We stopped that copy after one loop because each of its 32 operating
points took up to two minutes.

After the hold repair (ff73e4b: stronger follower sink, balanced sleep edges) the cmfb and
powerdown cases converge, the cmfb one through the transient fallback in 8 of its 16 runs. We did
not find why the hold block decides convergence there. The trim case at ff, 1.08 V, -40 C is
still open and listed in signoff/pending, and the cmfb case is kept as an own row so that a
regression shows in CI.
