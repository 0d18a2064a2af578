# wake_ctrl, the wake controller

wake_ctrl sits between the filter's `en` and `trim` pins and the drivers cell. It runs on the 32 MHz system clock from the digital supply `dvdd`, a corner parameter equal to `vdd`. The pin `en` passes two synchroniser flops, and one more flop then moves `filter_en`, the drivers' single enable, on one clock edge. The drivers make the fine order of `run` and the holds from that one input, so the controller never times them in clock periods. The trim pins pass into `filter_trim` through four latches that are open while `filter_en` is low and closed while it is high, so a code written while the filter runs is taken as it goes to sleep. `ready` rises 24 clock periods (750 ns) after `filter_en`. The worst wake in CI is 566.7 ns from `en` at slow process, 1.08 V, 125 C, 2 to 3 periods of it in the controller, so the filter's own part is at most about 505 ns. The first version counted 16 periods (500 ns), which that crossing showed to be too few once the controller was in the wake bench.

`ready` claims a settled output, so it must follow the supply as well as the clock. The input `supply_good` comes from the chip's supply supervisor and is high while `vdd` is within the filter's working range. It acts as a second reset: while it is low the controller is held exactly as with `rst_n` low, so the filter sleeps and `ready` is low, and once it rises the wake starts again from the reset synchroniser. The section on supply good gives its requirement and the reasons for taking it from the chip.

In power-down an OR gate in front of the clock tree holds the clock of every flop high. Its second input is high in two cases only: while reset is released and `en` and every state bit are low, and while `rst_n` is low. The state bits change just after a rising edge of `clk`, while `clk` is high and already holds the gate's output, so they never cut a clock pulse. `en` acts at any time. Its rise releases the clock with a falling edge, so the first rising edge that the flops see is a whole one from `clk`. A short `en` pulse that falls again while `clk` is low can give one early rising edge, but at that edge every flop except the first synchroniser has D equal to Q, so only the synchroniser can change, and that is its job. The gate and the trim latches are the kit's cells (`sg13g2_or2_1`, `sg13g2_dllrq_1`), placed in the RTL so that synthesis cannot restructure the clock path.

Reset is asserted asynchronously by `rst_n` or `supply_good` (an AND of the two) and released through two flops of its own, whose output `core_rst_n` resets the synchroniser, `filter_en` and `ready`. The trim latches take `rst_n` itself, so a low `supply_good` leaves them open with `filter_en` low and they follow the trim pins. While `rst_n` is low the clock gate is shut, because every flop that drives an output is held by its reset then. A release of reset opens the gate for the two reset flops, again with a falling edge, and the gate shuts after their second edge unless `en` is high. Reset shuts the gate only through `core_rst_n`, so the edge that shutting can make reaches flops that their reset already holds. The count has no reset. It is cleared on every edge until `filter_en` and the second synchroniser flop are both high, which is at least two edges after reset, and leaving out its reset keeps the reset net within the fanout of one cell, so the flow adds no buffers to it.

A first version gated with the kit's latch-based cell (`sg13g2_lgcp_1`) and kept the trim code in enabled flops. The gate's latch toggles with `clk` even when shut and drew 0.56 uA from `dvdd` at fast, 1.32 V, 125 C, and the flow added 16 hold buffers because the clock uncertainty also applied to hold. That netlist drew 3.05 uA in power-down at fast, so it could not join the filter within the specification's 5 uA (design note on the controller's leakage).

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz system clock |
| rst_n | in | asynchronous reset, low active |
| supply_good | in | high while the supply is within the working range, from the chip's supervisor; low acts as a reset |
| en | in | asynchronous enable pin |
| trim[3:0] | in | trim pins |
| filter_en | out | to the drivers' `en` |
| filter_trim[3:0] | out | to the drivers' `trim0` to `trim3` |
| ready | out | high once the filter has had its wake time |

## Timing

For example, with `en` rising 1 ns before a clock edge, the first synchroniser flop takes it at that edge, the second one period later, and `filter_en` rises at the third edge, about 63 ns after `en`. With `en` rising just after an edge the delay is almost 94 ns. From `en` to `filter_en` is therefore 2 to 3 clock periods (62.5 to 93.75 ns) in both directions, and `en` to `ready` is at most 27 periods (844 ns). When reset is released with `en` already high, the two reset flops take the first two edges and the synchroniser the next three, so `filter_en` rises 4 to 5 periods (125 to 156 ns) after `rst_n`.

## Supply good

The filter only settles once its supply is high enough, while a count of clock periods knows nothing of the supply, so `ready` needs a supply condition. We measured where the filter stops working with the supply floor bench (`benches/supply_floor.sp`). It takes the code that the trim search chooses at the corner's own supply, keeps it, and steps `vdd` down in 10 mV steps, with the reference current at its full value, until the gain at 30 MHz leaves 1 dB of its value at the corner's supply. The lowest supply that still passes is the floor.

| Corner | Code | Floor |
|---|---|---|
| typical | 7 | 0.95 V |
| slow (ss, 1.08 V, -40 C) | 4 | 1.02 V |
| fast (ff, 1.32 V, 125 C) | 7 | 0.99 V |
| ss, 1.08 V, 125 C | 1 | 1.00 V |
| ff, 1.32 V, -40 C | 15 | 0.92 V |

Below the floor the gain drops steeply. At slow it reads -0.49 dB at 1.02 V and -3.0 dB at 1.01 V against its value at 1.08 V, and 17.6 dB down at 0.98 V. A supply-good threshold must therefore lie between 1.02 V and 1.08 V, a window of 60 mV (±2.9% around 1.05 V) that has to hold over process, temperature and mismatch.

We weighed a detector of the IP's own against an input from the chip. The IP has no voltage reference of its own, only the PTAT current `iref`, so a detector would compare a divided `vdd` with the gate-source voltage of an NMOS that carries a share of `iref`. For an LV NMOS of 2/1 um at 1 uA (PTAT), `benches/supply_detector.sp` reads 270 mV at typical, 349 mV at slow, 264 mV at ss, 125 C, 175 mV at fast and 260 mV at ff, -40 C. With the divider set for a trip at 1.06 V at typical, the trip point would move from 0.69 V (fast) to 1.37 V (slow), about ±0.35 V against the window of ±30 mV. Trimming one corner leaves the temperature drift of the threshold voltage, so a detector that fits needs a bandgap, which the chip's supply supervisor already has. `supply_good` is therefore an input from that supervisor, with these requirements:

| Parameter | Requirement |
|---|---|
| Rising threshold | `vdd` between 1.04 and 1.08 V |
| Falling threshold | between 1.04 V and the rising threshold |
| Delay from `vdd` above the rising threshold to `supply_good` high | any, no minimum |
| Delay from `vdd` below the falling threshold to `supply_good` low | 20 ns at most, for a supply that falls by up to 1 V/us |
| Low pulse | 3 ns at least, with edges of 1 ns at most |
| Level | CMOS on `dvdd`, as `rst_n` |

The 20 mV from the floor to the lowest threshold keep the filter working while `supply_good` falls: at 1 V/us, 20 ns is the time from 1.04 V to 1.02 V. For a faster supply fall the supervisor must be correspondingly faster. The low pulse is set by the kit flop's reset pulse width (2.1 ns at a 1.26 ns edge in the slow Liberty) behind the AND that joins the two resets.

When `supply_good` rises with `rst_n` and `en` high, `filter_en` rises 4 to 5 periods (125 to 156 ns) later, as after a release of `rst_n`, and `ready` 24 periods after that.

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
| reset held with the clock running | every output low, and the gated clock held high without an edge, whatever `en` and `trim` do |
| clock stopped, high or low | every output holds, and `en` is followed within 3 periods once the clock runs again |
| `supply_good` low at power-on | `filter_en` and `ready` low and the clock gate shut, whatever `rst_n`, `en` and the clock do, with the trim latches open |
| `supply_good` falling during a wake or while `ready` | `filter_en` and `ready` low at once, so the drivers close the holds and the filter sleeps, and the wake starts again when it rises |
| `supply_good` low during a sleep | no output moves, and after its rise the gate opens for the two reset flops only |
| `supply_good` low with reset held | every output stays at its reset value |
| `supply_good` low with the clock stopped | `filter_en` and `ready` low at once and low until the clock runs with `supply_good` high, then `filter_en` follows `en` 4 to 5 periods later |
| `supply_good` pulse shorter than one period | the same as a long low: outputs low at once, and `filter_en` high again 4 to 5 periods after the pulse ends |

An `en` pulse shorter than one period can be sampled at one edge at most, so these cases can end either way, but never with `ready` high or a `filter_en` pulse shorter than a period. Note that a stopped clock also stops the controller from putting the filter to sleep. Reset still works then.

## Verification

The logic bench (`bash benches/logic/run_logic.sh`, through `signoff sim signoff/baffle_wake.toml logic`) runs three parts:

- a self-checking Icarus testbench with wakes and sleeps at 8 phases of `en` against the clock, 24 short pulses and 24 short gaps, aborted wakes, trim changes, resets, reset held with the clock running and stopped clocks, which prints `failures`,
- a reset test in Icarus that starts with unknown inputs and no clock and counts every output bit that is ever unknown after reset (`unknown_outputs`),
- the controller in ngspice's d_cosim (Icarus) driving the transistor drivers cell at typical, with 20 ps bridge edges behind 1.8 kohm, the output resistance of the kit's smallest flip-flop, which checks `run`, `run_b`, the holds and `t0` to `t3` and prints `failures`.

The Icarus runs take the kit's own Verilog models of the clock gate and the trim latches. The d_cosim deck with the drivers loads them with an estimate of the filter's gate and wire load (6 pF on `run` and `run_b`, 0.3 pF on the holds, 0.1 pF on each trim line). A second d_cosim deck (`benches/logic/cosim_model.sp`) has the controller drive the Verilog-A filter model, fitted at typical by the model bench's own fit, with a 100 mVpp, 30 MHz tone: after each of two wakes it checks that every period of the output from the rise of `ready` to the sleep stays within 1 dB of the settled amplitude, and that `ready` stays low and the output quiet during the sleep. On the merge of the controller with the model it read 108 mVpp within 0.3 mV over both wakes, with `ready` 577 ns after `en` (`signoff sim signoff/baffle_wake.toml logic --corner typical`, model).

The planted fault `tests/faults/wake_ctrl_single_sync.patch` feeds both synchroniser flops from `en`. The logic bench reports 42 failures in Icarus, 4 in d_cosim with the drivers and none with the model on it (the patch applied to a copy of commit b565684, `signoff sim signoff/baffle_wake.toml logic --corner typical`).

## Flow

`flow/run_flow.sh` takes the RTL through the kit's stock OpenROAD flow in `$FLOW_HOME`, with its run-time files under `build/flow`. It repairs at the slow and fast corners together, times both with a 5% derate on a propagated clock, routes, fills and runs the kit's DRC deck. The deck's 13 global density rules are counted apart (`density_rules_missed`), because they hold over a whole die and not over a 110 um block. The flow takes about one minute on one thread.

## In the whole circuit

The wake, powerdown and startup benches put the controller between their `en` and `trim` pins and the filter (`benches/fixture_ctrl.inc`, `benches/controller.inc`), on `dvdd` with the 32 MHz clock through 200 ohm with 1 ns edges. There it runs in ngspice's d_cosim with Icarus. Each output leaves through a kit buffer (`sg13g2_buf_1`) on `dvdd`, whose input the bridge switches in 20 ps, so the output levels follow `dvdd` while the supply ramps and the edges at the drivers come from a real output stage. With its cells as transistors, a time step of the whole filter took about 27 ms against about 8 ms without them, and a first powerdown run with them did not finish within signoff's 30-minute limit on a run at typical. The wake figures therefore include the controller's 2 to 3 clock periods from `en` to `filter_en` as its RTL makes them.

The wake bench (`benches/wake_bench.py`) first runs the trim bench's code search at its corner on the filter alone (`benches/wake_code.sp`), because a d_cosim deck cannot run the AC searches and the transient in one ngspice run, and then wakes the filter four times at that code (`benches/wake.sp`). Both the wake and the startup bench record `ready` after its buffer and print `ready_margin_ns`, the time from the instant at which the output envelope settles within 1 dB for good (the instant that the wake figure ends at) to the rise of `ready`, the smallest over every wake of the run. A wake without a rise of `ready` is an error.

The startup bench (`benches/startup_bench.py`) first runs the same code search as the wake bench at its corner and then three power-on cases at that code, each as a deck of its own, with a 10 us supply ramp:

| Case | en | Clock | rst_n released | Figure |
|---|---|---|---|---|
| power-on reset | follows the supply | from the start of the ramp | at 7 us, 0.7 of the supply | `startup_settle_por_us` |
| reset after the ramp | follows the supply | from 10 us | at 10.2 us | `startup_settle_reset_us` |
| late wake | low until 50 us | from 49 us | at 10.2 us | `startup_wake_ns` |

The clock, `rst_n` and `supply_good` follow `dvdd` there, as the chip's clock, power-on reset and supervisor would. `supply_good` rises with a 1 ns edge through 1 kohm as the ramp crosses 1.04 V, the lowest threshold that the requirement allows and so the earliest `ready`. In the first case the controller therefore leaves reset only then, and the filter wakes while the supply still rises from 1.04 V to its final value. The reference current comes up with the supply and holds its value from 1.0 V up. `startup_settle_us` is the worse of the first two, each from the end of the ramp. For the margin of `ready` the first case takes the settling instant from windows that start as reset rises, because there the output can settle before the ramp ends.

The brownout bench (`benches/brownout_bench.py`) runs the code search and then `benches/startup_dip.sp` on the same circuit: the power-on of the second case, and at 11.5 us, with `ready` high, a dip of `vdd` and `dvdd` to 0.85 V in 1 us, 1 us there and 1 us back. `supply_good` falls 20 ns after the supply crosses 1.04 V on the way down, the longest delay allowed, and rises as it crosses 1.04 V on the way up. It prints `ready_margin_dip_ns`, from the output settling for good, read from the start of the dip, to the rise of `ready` after it, and `ready_invalid_dip_ns`, the time from the start of the dip on during which `ready` is high while the envelope of the tone period that ends at that instant lies more than 1 dB from the final envelope. A dip in which `ready` or `supply_good` never falls is an error.

The supply floor bench (`benches/supply_floor.sp`) runs the code search on the filter alone and then AC runs at 30 MHz with `vdd` stepped down, as described under supply good. Its row holds the floor below the supervisor's lowest threshold.

The powerdown bench (`benches/powerdown_bench.py`) adds the controller's `dvdd` current to the filter's `vdd` current in `idd_ua`. The current comes from a second run at the same corner and sample (`benches/wake_ctrl_sleep.sp`) with the routed netlist as the kit's standard cells. One controller wakes the drivers cell for a few clock periods, puts it to sleep and then stays in power-down with the clock running. A second one on its own `dvdd` source sees the same pins with `rst_n` held low throughout. The bench prints both currents and counts the worse. The controller's outputs drive only gates, so no steady current passes between the two supplies and they add. The trim bench sets its codes on the filter's pins, because its AC searches need the filter active, where the controller's latches are closed.

A d_cosim deck can run one analysis only, because Icarus cannot start again within one ngspice run, so the powerdown bench takes its DC power-down state from the first point of its transient, with the controller in reset.

## Results

The figures below come from `signoff sim signoff/baffle_wake.toml BENCH` with `-j 1` and `--samples 0` on the tree of commit b565684 (the start-up run at typical on f88addd, whose benches and RTL are the same). biquad1 is its extraction and every other filter cell its schematic, and in the wake, powerdown and startup benches the controller is its RTL in d_cosim, except for the `dvdd` currents, which come from the routed netlist as transistors.

| Figure | Value | Source | Command |
|---|---|---|---|
| logic bench failures (Icarus, d_cosim with the drivers, d_cosim with the model) | 0, 0, 0 | RTL, drivers schematic, model | `logic --corner typical` |
| unknown outputs after reset | 0 | RTL | the same |
| worst setup slack, slow and fast | 23.75 ns | routed, OpenRCX SPEF | `flow --corner typical` |
| worst hold slack, slow and fast | 0.080 ns | routed, OpenRCX SPEF | the same |
| routing DRC, kit deck without density, antennas | 0 | routed | the same |
| cells | 50, of which 11 flops, 4 latches, 3 clock buffers and 6 tie cells | routed | the same |
| `dvdd` in power-down at fast, reset released | 1.44 uA | routed netlist | `powerdown --corner fast` |
| `dvdd` in power-down at fast, reset held, clock running | 1.30 uA | routed netlist | the same |
| power-down current at fast, `vdd` and `dvdd` (`idd_ua`) | 4.48 uA (3.03 filter, 1.44 controller) | filter and routed netlist | the same |

The wake and start-up runs, with the margin of `ready` after the settled output:

| Run | Code | Wake or settling | `ready` margin | Run time |
|---|---|---|---|---|
| wake, typical | 7 | 166.7 ns | 651.1 ns | 10.0 min |
| wake, ff, 1.32 V, -40 C | 15 | 200.0 ns | 642.8 ns | 9.7 min |
| wake, ss, 1.08 V, 125 C | 2 | 466.7 ns | 376.4 ns | 10.2 min |
| start-up, typical, reset at 0.7 of the ramp | 7 | 0.033 us | 108.6 ns | 7.6 min |
| start-up, typical, reset 200 ns after the ramp | 7 | 0.467 us | 629.5 ns | 5.0 min |
| start-up, typical, late wake | 7 | 166.7 ns | 679.5 ns | 1.0 min |
| start-up, slow, reset at 0.7 of the ramp | 7 | 0.033 us | -1457.8 ns | 11.6 min for the three cases |
| start-up, slow, reset 200 ns after the ramp | 7 | 0.567 us | 529.6 ns | |
| start-up, slow, late wake | 7 | 266.7 ns | 579.7 ns | |
| start-up, fast, reset at 0.7 of the ramp | 7 | 0.033 us | -191.6 ns | 13.6 min for the three cases |
| start-up, fast, reset 200 ns after the ramp | 7 | 0.467 us | 629.5 ns | |
| start-up, fast, late wake | 7 | 200.0 ns | 646.0 ns | |

The wake run times include the code search (about 30 s) and were taken on the shared machine beside other runs. The wake deck's largest time step is 1 ns. At 0.4 ns, as before, a typical run took about 14.5 min under the same load, and the wake and the margin were the same (166.7 and 651.1 ns), with the settled envelope 0.6% lower, because the 30 MHz peaks are sampled more coarsely. With reset released inside the ramp, `ready` rises about 0.91 us after reset, while the supply is at about 0.78 of its final value. At typical the output has settled by then, 108.6 ns before it, but at slow and fast it has not, so `ready_margin_startup` is missed there (design note on ready during a power-on). With reset released at 0.9 of the supply instead (9 us), the same runs read margins of 408.5 ns (slow) and 608.3 ns (fast). The settling after the ramp reads one tone period in this case, because the output has settled when the ramp ends.

The signoff run in .ci/run on a clean clone of commit 4160d1f (biquad1 extracted, every other filter cell its schematic, the controller in d_cosim and its `dvdd` currents from the routed netlist as transistors) carries the CMFB's range repair at ss, 1.08 V, 125 C and start-up records that end 5 us after the ramp in place of 15 us. There the wake at ss, 1.08 V, 125 C reads 200.0 ns at code 1 with a `ready` margin of 642.8 ns, every wake margin is 642.8 ns or more, the power-on margins read -158.0 ns (typical), -1457.8 ns (slow) and -424.8 ns (fast), and `idd_ua` at fast reads 4.49 uA (3.04 uA filter, 1.44 uA controller with reset released, 1.30 uA with reset held). The power-on margin at typical changed sign between the two runs; the design note on ready during a power-on says why it moves so easily.

The routed netlist as the kit's standard cells (`cells/wake_ctrl.spice`, written by `make wake-ctrl-netlist`) was also simulated alone with the drivers cell in `benches/cells/wake_ctrl_idd.sp` (`signoff sim benches/cells/cells.toml wake_ctrl_idd --corner CORNER`), on the netlist of commit b565684.

| Corner | en to run | en to hold on sleep | run to ready | dvdd, clock running | dvdd, clock stopped |
|---|---|---|---|---|---|
| typical | 95.4 ns | 91.2 ns | 744.3 ns | 0.011 uA | 0.009 uA |
| slow | 102.4 ns | 93.1 ns | 737.6 ns | 0.002 uA | 0.001 uA |
| fast | 93.3 ns | 90.5 ns | 746.2 ns | 1.43 uA | 1.43 uA |

The bench ramps both supplies from zero with reset low, because at slow, -40 C ngspice found no DC operating point for the flops. The delays are at half supply and include the drivers. At fast the current is the leakage of the eleven flops and the rest of the thin-oxide cells at 125 C, and the gated clock adds nothing. That is above the plan's 1.0 uA for the controller (pending row `wake_ctrl_leakage`), but the power-down row holds.
