# wake_ctrl, the wake controller

wake_ctrl sits between the filter's `en` and `trim` pins and the drivers cell. It runs on the 32 MHz system clock from the digital supply `dvdd`, a corner parameter equal to `vdd`. The pin `en` passes two synchroniser flops, and one more flop then moves `filter_en`, the drivers' single enable, on one clock edge. The drivers make the fine order of `run` and the holds from that one input, so the controller never times them in clock periods. The trim pins pass into `filter_trim` through four latches that are open while `filter_en` is low and closed while it is high, so a code written while the filter runs is taken as it goes to sleep. `ready` rises 24 clock periods (750 ns) after `filter_en`. The worst wake in CI is 566.7 ns from `en` at slow process, 1.08 V, 125 C, 2 to 3 periods of it in the controller, so the filter's own part is at most about 505 ns. The first version counted 16 periods (500 ns), which that crossing showed to be too few once the controller was in the wake bench.

In power-down an OR gate in front of the clock tree holds the clock of every flop high. Its second input is high only when `en` and every state bit are low and reset is released. The state bits change just after a rising edge of `clk`, while `clk` is high and already holds the gate's output, so they never cut a clock pulse. `en` acts at any time. Its rise releases the clock with a falling edge, so the first rising edge that the flops see is a whole one from `clk`. A short `en` pulse that falls again while `clk` is low can give one early rising edge, but at that edge every flop except the first synchroniser has D equal to Q, so only the synchroniser can change, and that is its job. The gate and the trim latches are the kit's cells (`sg13g2_or2_1`, `sg13g2_dllrq_1`), placed in the RTL so that synthesis cannot restructure the clock path. Reset is asserted asynchronously by `rst_n` and released through two flops of its own. It clears the trim latches and keeps the clock running until it is released.

A first version gated with the kit's latch-based cell (`sg13g2_lgcp_1`) and kept the trim code in enabled flops. The gate's latch toggles with `clk` even when shut and drew 0.56 uA from `dvdd` at fast, 1.32 V, 125 C, and the flow added 16 hold buffers because the clock uncertainty also applied to hold. That netlist drew 3.05 uA in power-down at fast, so it could not join the filter within the specification's 5 uA (design note on the controller's leakage).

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

For example, with `en` rising 1 ns before a clock edge, the first synchroniser flop takes it at that edge, the second one period later, and `filter_en` rises at the third edge, about 63 ns after `en`. With `en` rising just after an edge the delay is almost 94 ns. From `en` to `filter_en` is therefore 2 to 3 clock periods (62.5 to 93.75 ns) in both directions, and `en` to `ready` is at most 27 periods (844 ns).

## Bad inputs

Each case has one defined outcome, and the logic bench checks it.

| Case | Outcome |
|---|---|
| `en` pulse shorter than one period while asleep | ignored, or `filter_en` high for exactly one period with `ready` low throughout |
| `en` gap shorter than one period while active | ignored, or `filter_en` low for exactly one period, after which `ready` falls with it and rises again 24 periods after `filter_en` |
| `en` falling during a wake | `filter_en` falls 2 to 3 periods later and `ready` never rises |
| trim change while active | `filter_trim` holds, and takes the new code as `filter_en` falls |
| trim change while asleep | passes to `filter_trim` at once, with the clock stopped |
| reset while active | every output low at once, with or without a clock, and the filter wakes again after release if `en` is high |
| clock stopped, high or low | every output holds, and `en` is followed within 3 periods once the clock runs again |

A pulse shorter than one period can be sampled at one edge at most, so these cases can end either way, but never with `ready` high or a `filter_en` pulse shorter than a period. Note that a stopped clock also stops the controller from putting the filter to sleep. Reset still works then.

## Verification

The logic bench (`bash benches/logic/run_logic.sh`, through `signoff sim signoff/baffle_wake.toml logic`) runs three parts:

- a self-checking Icarus testbench with wakes and sleeps at 8 phases of `en` against the clock, 24 short pulses and 24 short gaps, aborted wakes, trim changes, resets and stopped clocks, which prints `failures`,
- a reset test in Icarus that starts with unknown inputs and no clock and counts every output bit that is ever unknown after reset (`unknown_outputs`),
- the controller in ngspice's d_cosim (Icarus) driving the transistor drivers cell at typical, with 20 ps bridge edges behind 1.8 kohm, the output resistance of the kit's smallest flip-flop, which checks `run`, `run_b`, the holds and `t0` to `t3` and prints `failures`.

The Icarus runs take the kit's own Verilog models of the clock gate and the trim latches. The d_cosim deck with the drivers loads them with an estimate of the filter's gate and wire load (6 pF on `run` and `run_b`, 0.3 pF on the holds, 0.1 pF on each trim line). A second d_cosim deck (`benches/logic/cosim_model.sp`) has the controller drive the Verilog-A filter model, fitted at typical by the model bench's own fit, with a 100 mVpp, 30 MHz tone: after each of two wakes it checks that every period of the output from the rise of `ready` to the sleep stays within 1 dB of the settled amplitude, and that `ready` stays low and the output quiet during the sleep. On the merge of the controller with the model it read 108 mVpp within 0.3 mV over both wakes, with `ready` 577 ns after `en` (`signoff sim signoff/baffle_wake.toml logic --corner typical`, model).

The planted fault `tests/faults/wake_ctrl_single_sync.patch` feeds both synchroniser flops from `en`. The logic bench reports 41 failures in Icarus, 4 in d_cosim with the drivers and none with the model on it (CI3).

## Flow

`flow/run_flow.sh` takes the RTL through the kit's stock OpenROAD flow in `$FLOW_HOME`, with its run-time files under `build/flow`. It repairs at the slow and fast corners together, times both with a 5% derate on a propagated clock, routes, fills and runs the kit's DRC deck. The deck's 13 global density rules are counted apart (`density_rules_missed`), because they hold over a whole die and not over a 110 um block. The flow takes about one minute on one thread.

## In the whole circuit

The wake, powerdown and startup benches put the controller between their `en` and `trim` pins and the filter (`benches/fixture_ctrl.inc`, `benches/controller.inc`), on `dvdd` with the 32 MHz clock through 200 ohm with 1 ns edges and `rst_n` released after the operating point. There it runs in ngspice's d_cosim with Icarus, with the same 20 ps bridge edges behind 1.8 kohm as in the logic bench. With its cells as transistors, a time step of the whole filter took about 27 ms against about 8 ms without them, and a first powerdown run with them did not finish within signoff's 30-minute limit on a run at typical. The wake figures therefore include the controller's 2 to 3 clock periods from `en` to `filter_en` as its RTL makes them.

The powerdown bench (`benches/powerdown_bench.py`) adds the controller's `dvdd` current to the filter's `vdd` current in `idd_ua`. The current comes from a second run at the same corner and sample (`benches/wake_ctrl_sleep.sp`), in which the routed netlist as the kit's standard cells wakes the drivers cell for a few clock periods, puts it to sleep and then stays in power-down with the clock running. The controller's outputs drive only gates, so no steady current passes between the two supplies and they add. The trim bench sets its codes on the filter's pins, because its AC searches need the filter active, where the controller's latches are closed.

A d_cosim deck can run one analysis only, because Icarus cannot start again within one ngspice run. The start-up bench therefore runs its two power-on cases as two decks (`benches/startup_bench.py`), and the powerdown bench takes its DC power-down state from the first point of its transient, with the controller in reset.

## Results

The logic bench, the flow and the controller's current runs below ran on the tree of commit 7c34673, each with `-j 1` and `--samples 0`, and CI on that commit gave the same logic and flow figures.

| Figure | Value | Source | Command |
|---|---|---|---|
| logic bench failures (Icarus, d_cosim with the drivers, d_cosim with the model) | 0, 0, 0 | RTL, drivers schematic, model | `signoff sim signoff/baffle_wake.toml logic --corner typical` |
| unknown outputs after reset | 0 | RTL | the same |
| worst setup slack, slow and fast | 23.74 ns | routed, OpenRCX SPEF | `signoff sim signoff/baffle_wake.toml flow --corner typical` |
| worst hold slack, slow and fast | 0.081 ns | routed, OpenRCX SPEF | the same |
| routing DRC, kit deck without density, antennas | 0 | routed | the same |
| cells | 45, of which 11 flops, 4 latches and 3 clock buffers | routed | the same |

The routed netlist as the kit's standard cells (`cells/wake_ctrl.spice`, written by `make wake-ctrl-netlist`) was simulated with the drivers cell in `benches/cells/wake_ctrl_idd.sp` (`signoff sim benches/cells/cells.toml wake_ctrl_idd --corner CORNER`). The powerdown bench runs a shorter deck of the same circuit at code 7 (`benches/wake_ctrl_sleep.sp`), which read 1.46 uA at fast.

| Corner | en to run | en to hold on sleep | run to ready | dvdd, clock running | dvdd, clock stopped |
|---|---|---|---|---|---|
| typical | 95.4 ns | 91.2 ns | 744.3 ns | 0.011 uA | 0.009 uA |
| slow | 102.5 ns | 93.1 ns | 737.6 ns | 0.001 uA | 0.001 uA |
| fast | 93.3 ns | 90.5 ns | 746.2 ns | 1.45 uA | 1.45 uA |

The bench ramps both supplies from zero with reset low, because at slow, -40 C ngspice found no DC operating point for the flops. The delays are at half supply and include the drivers. At fast the current is the leakage of the eleven flops and the rest of the 45 thin-oxide cells at 125 C, and the gated clock adds nothing. That is above the plan's 1.0 uA for the controller (pending row `wake_ctrl_leakage`), but the power-down row holds, as the README's table shows.
