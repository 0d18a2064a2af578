# THD bench: an unsettled start read as distortion

At the crossing of slow process, 1.08 V and 125 C, the THD bench found no operating point. The
transient fallback, which ngspice uses when gmin and source stepping fail, ran the tone from
time zero with steps too long for 30 MHz and stopped with "timestep too small".

The first fix gave the fallback 0.1 ns steps, a ramped supply and 2 us. The bench then ran and
read 4.3% THD at that crossing, and 49% at slow, -40 C, where the direct operating point had read
0.16% before. Both readings were wrong. After 2 us the vcm divider (several megohms against the
CMFB reference gates and its own filter capacitor) was still charging at -40 C, so the CMFB loops
were still slewing through the measurement window.

The fallback now runs for 10 us with 0.5 ns steps. It then gives 0.16% at slow and 0.21% at
the slow-hot crossing, which agrees with the direct operating point where there is one. These
figures come from `signoff sim signoff/baffle_wake.toml thd --corner slow` on the schematic.
