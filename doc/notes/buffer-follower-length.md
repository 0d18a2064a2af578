# Buffer: short-channel follower sat too low at slow

The first buffer used L = 0.13 um followers. At slow, 1.08 V and -40 C the output rested at
0.18 V, so the 1 um sinks would leave saturation at the trough of the 200 mVpp output.

The short-channel lv NMOS has the higher threshold in this kit (reverse short-channel effect), so
its Vgs at 1.6 uA/um was 0.52 V against 0.41 V expected. The followers are now L = 0.5 um at the
same width, and the output rests at 0.28 V at slow, 0.42 V at typical and 0.56 V at fast, with a
gain of 0.85 (-1.4 dB) at 30 MHz. These figures come from a standalone buffer testbench with 2 pF
loads, run at the three corners on the schematic, outside CI.
