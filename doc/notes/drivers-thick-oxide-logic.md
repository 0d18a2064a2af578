# Drivers: thick-oxide logic too slow, and the hold order reversed

The first drivers cell was built from thick-oxide inverters throughout, to keep power-down
leakage low. At 1.2 V the thick-oxide devices have so little overdrive that `run` rose 17 ns after
`en` at typical and 38 ns at slow, and `hold` opened about 8 ns before `run` closed the footers, the
wrong order for a bounded wake.

The cause was gate drive, not width. The logic and the delay are now small thin-oxide devices, and
only the wide output stages that hold `run`, `run_b`, `hold` and `hold_b` static through power-down
are thick oxide. `run` now follows `en` by 3 ns, `hold` opens 2 to 3 ns after it, and on sleep `hold`
closes about 4 ns before `run` opens. These figures come from a standalone drivers testbench with 4 pF
loads on `run` and `run_b`, run at typical, slow and fast on the schematic, outside CI.
