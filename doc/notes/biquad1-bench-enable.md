# biquad1 testbench: an enable pulse left the fallback operating point disabled

The first biquad1 testbench drove the enable with a 1 ns pulse and a DC value of vdd. On the
schematic the DC operating point failed, and ngspice's transient fallback took the pulse at
t = 0, where the enable is low. The AC analysis then ran on a disabled filter and printed a
peak of -55 dB. The extracted block happened to converge in gmin stepping and looked right.

An AC testbench has no edges to drive, so the enable is now a plain DC source at vdd, as in the
filter's function testbench.
