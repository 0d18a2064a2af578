# Whole filter: no operating point at the slow corner

The first full runs found no DC operating point at the slow corner. Gmin stepping, source
stepping and the transient fallback all failed with "timestep too small", and the sweep left vcm
and the bias lines at nan. Each biquad alone converged, and so did the cascade when the CMFB
reference (vcm) was tied to an ideal source. A power-up transient of the cascade settled to the
right operating point, so the circuit itself has one stable state. The first 3 us of that
transient only looked stuck, because the divider (about 1 Mohm) charges vcm slowly.

The cause was the testbench's reference current. It was a B-source (20 uA times T/300 K), and
ngspice does not ramp a B-source during source stepping or the transient fallback, so the bias
diode took its full current while the supply was still near zero. The reference now also scales
with v(vdd)/vdd. That leaves its value unchanged at the operating point, but lets the fallback
ramp it with the supply. The slow corner now converges through the transient fallback, and
typical and fast still converge in gmin stepping. The power-down operating point of the wake bench
converges in gmin stepping at every corner, so its check for a transient fallback stays in place.

Still open: a direct Newton or gmin-stepping solution at slow with vcm left free. The drivers
are combinational and the analog path has no latch, so the ramped fallback cannot leave a
metastable state behind.
