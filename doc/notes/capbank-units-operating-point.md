# Capacitor banks of equal units: no DC operating point on the schematic

Splitting each bank into equal unit cap_cmim (about 40 a side, plus a ring of dummies) made the
DC operating point of the whole filter fail at typical on the schematic. Gmin and source stepping
failed at every trim code, and the transient fallback then failed at code 5 with "timestep too
small", so the trim search lost a code (`signoff sim signoff/baffle_wake.toml trim --corner typical
--schematic`, fc 29.78 MHz at code 7). The same run with the banks of a few large capacitors
converged in gmin stepping, and leaving out the dummy units did not help, so the number of units
is the cause. Each cap_cmim carries a 55 mohm series resistor and an inner node, which the
stepping has to carry along.

With the extracted biquad1 in the filter (its layout key in the filter's configuration), the
same bench converges in gmin stepping at every code it tries. We keep the units in the schematic,
because they are what LVS matches against. A run with `--schematic` can still fall back to the
transient operating point.
