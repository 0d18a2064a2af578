# wake_ctrl, the wake controller

wake_ctrl sits between the filter's `en` and `trim` pins and the drivers cell. It runs on the 32 MHz system clock from the digital supply `dvdd`, a corner parameter equal to `vdd`. The pin `en` passes two synchroniser flops, and one more flop then moves `filter_en`, the drivers' single enable, on one clock edge. The drivers make the fine order of `run` and the holds from that one input, so the controller never times them in clock periods. The trim code is copied into `filter_trim` on every clock edge while `filter_en` is low and never while it is high, so a code written while the filter runs is taken at the next sleep. `ready` rises 16 clock periods (500 ns) after `filter_en`, which covers the filter's worst wake of 400 ns (slow process, 1.08 V, 125 C) with room to spare.

In power-down the kit's latch-based clock gate (`sg13g2_lgcp_1`) stops the clock to every flop. Its enable is the OR of `en` and every state bit, and the latch is transparent while `clk` is low, so `en` opens the gate with no clock edge and the first gated edge is a whole one. After `filter_en` falls the gate stays open for one more edge, which takes a trim code that was held back. Reset is asserted asynchronously by `rst_n` and released through two flops of its own, and it keeps the gate open until it is released.

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz system clock |
| rst_n | in | asynchronous reset, low active |
| en | in | asynchronous enable pin |
| trim[3:0] | in | trim pins |
| filter_en | out | to the drivers' `en` |
| filter_trim[3:0] | out | to the drivers' `trim0` to `trim3` |
| ready | out | high once the filter has had its wake time |

## Timing

For example, with `en` rising 1 ns before a clock edge, the first synchroniser flop takes it at that edge, the second one period later, and `filter_en` rises at the third edge, about 63 ns after `en`. With `en` rising just after an edge the delay is almost 94 ns. From `en` to `filter_en` is therefore 2 to 3 clock periods (62.5 to 93.75 ns) in both directions, and `en` to `ready` is at most 19 periods (594 ns).

## Bad inputs

Each case has one defined outcome, and the logic bench checks it.

| Case | Outcome |
|---|---|
| `en` pulse shorter than one period while asleep | ignored, or `filter_en` high for exactly one period with `ready` low throughout |
| `en` gap shorter than one period while active | ignored, or `filter_en` low for exactly one period, after which `ready` falls with it and rises again 16 periods after `filter_en` |
| `en` falling during a wake | `filter_en` falls 2 to 3 periods later and `ready` never rises |
| trim change while active | `filter_trim` holds, and takes the new code one period after `filter_en` falls |
| trim change while asleep | taken on the first edge of the next wake, before `filter_en` rises |
| reset while active | every output low at once, with or without a clock, and the filter wakes again after release if `en` is high |
| clock stopped, high or low | every output holds, and `en` is followed within 3 periods once the clock runs again |

A pulse shorter than one period can be sampled at one edge at most, so these cases can end either way, but never with `ready` high or a `filter_en` pulse shorter than a period. Note that a stopped clock also stops the controller from putting the filter to sleep. Reset still works then.

## Verification

The logic bench (`bash benches/logic/run_logic.sh`, through `signoff sim signoff/baffle_wake.toml logic`) runs three parts:

- a self-checking Icarus testbench with wakes and sleeps at 8 phases of `en` against the clock, 24 short pulses and 24 short gaps, aborted wakes, trim changes, resets and stopped clocks, which prints `failures`,
- a reset test in Icarus that starts with unknown inputs and no clock and counts every output bit that is ever unknown after reset (`unknown_outputs`),
- the controller in ngspice's d_cosim (Icarus) driving the transistor drivers cell at typical, with 20 ps bridge edges behind 1.8 kohm, the output resistance of the kit's smallest flip-flop, which checks `run`, `run_b`, the holds and `t0` to `t3` and prints `failures`.

The Icarus runs take the kit's own Verilog model of the clock gate. The d_cosim deck with the drivers loads them with an estimate of the filter's gate and wire load (6 pF on `run` and `run_b`, 0.3 pF on the holds, 0.1 pF on each trim line). A second d_cosim deck (`benches/logic/cosim_model.sp`) has the controller drive the Verilog-A filter model, fitted at typical by the model bench's own fit, with a 100 mVpp, 30 MHz tone: after each of two wakes it checks that every period of the output from the rise of `ready` to the sleep stays within 1 dB of the settled amplitude, and that `ready` stays low and the output quiet during the sleep. On the merge of the controller with the model it read 108 mVpp within 0.3 mV over both wakes, with `ready` 577 ns after `en` (`signoff sim signoff/baffle_wake.toml logic --corner typical`, model).

The planted fault `tests/faults/wake_ctrl_single_sync.patch` feeds both synchroniser flops from `en`. The logic bench reports 37 failures in Icarus and 4 in d_cosim on it.

## Flow

`flow/run_flow.sh` takes the RTL through the kit's stock OpenROAD flow in `$FLOW_HOME`, with its run-time files under `build/flow`. It repairs at the slow and fast corners together, times both with a 5% derate on a propagated clock, routes, fills and runs the kit's DRC deck. The deck's 13 global density rules are counted apart (`density_rules_missed`), because they hold over a whole die and not over a 95 um block. The flow takes about one minute on one thread.

## Results

The logic bench ran on commit 4171328 and the flow on commit 3c8b0de, whose RTL and flow files are the same, each with `-j 1` and `--samples 0`.

| Figure | Value | Source | Command |
|---|---|---|---|
| logic bench failures (Icarus, d_cosim with the drivers, d_cosim with the model) | 0, 0, 0 | RTL, drivers schematic, model | `signoff sim signoff/baffle_wake.toml logic --corner typical` |
| unknown outputs after reset | 0 | RTL | the same |
| worst setup slack, slow and fast | 23.71 ns | routed, OpenRCX SPEF | `signoff sim signoff/baffle_wake.toml flow --corner typical` |
| worst hold slack, slow and fast | 0.041 ns | routed, OpenRCX SPEF | the same |
| routing DRC, kit deck without density, antennas | 0 | routed | the same |
| cells | 65 | routed | the same |

The routed netlist as the kit's standard cells (`cells/wake_ctrl.spice`, written by `make wake-ctrl-netlist`) was simulated with the drivers cell in `benches/cells/wake_ctrl_idd.sp` (`signoff sim benches/cells/cells.toml wake_ctrl_idd --corner CORNER`, outside CI, with the deck and netlist of commit 4171328). At fast its `dvdd` current in power-down is three times the 1.0 uA that the plan gives the controller.

| Corner | en to run | en to hold on sleep | run to ready | dvdd, clock running | dvdd, clock stopped |
|---|---|---|---|---|---|
| typical | 89.2 ns | 91.2 ns | 494.2 ns | 0.39 uA | 0.016 uA |
| slow | 96.2 ns | 93.2 ns | 487.5 ns | 0.33 uA | 0.001 uA |
| fast | 87.1 ns | 90.5 ns | 496.1 ns | 3.05 uA | 2.52 uA |

The bench ramps both supplies from zero with reset low, because at slow, -40 C ngspice found no DC operating point for the flops. The delays are at half supply and include the drivers. With the filter's measured 3.03 uA, the controller's 3.05 uA at fast would put the power-down current at about 6.1 uA against the specification's 5 uA, so the controller must lose most of its leakage before it can go into the whole circuit.

With a latch and an AND gate of our own in place of the kit's gate, the clock tree builder balanced them as two clock sinks with buffers that toggled in power-down, and a fast run of that netlist (the flow of commit 906c4d6, 91 cells with port buffers, and the DC operating point in place of the supply ramp) read 10.05 uA with the clock running and 3.30 uA stopped. The remaining 2.5 uA is the leakage of 65 thin-oxide cells at fast, 1.32 V, 125 C.
