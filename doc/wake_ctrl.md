# wake_ctrl, the wake controller

wake_ctrl sits between the filter's `en` and `trim` pins and the drivers cell. It runs on the 32 MHz system clock from the digital supply `dvdd`, a corner parameter equal to `vdd`. The pin `en` passes two synchroniser flops, and one more flop then moves `filter_en`, the drivers' single enable, on one clock edge. The drivers make the fine order of `run` and the holds from that one input, so the controller never times them in clock periods. The trim pins pass into `filter_trim` through four latches that are open while `filter_en` is low and closed while it is high, so a code written while the filter runs is taken as it goes to sleep. `ready` rises 24 clock periods (750 ns) after `filter_en`. The worst wake in CI is 566.7 ns from `en` at slow process, 1.08 V, 125 C, 2 to 3 periods of it in the controller, so the filter's own part is at most about 505 ns. The first version counted 16 periods (500 ns), which that crossing showed to be too few once the controller was in the wake bench.

`ready` claims a settled output, so it must follow the supply as well as the clock. The input `supply_good` comes from the chip's supply supervisor and is high while `vdd` is within the filter's working range. It acts as a second reset: while it is low the controller is held exactly as with `rst_n` low, so the filter sleeps and `ready` is low, and once it rises the wake starts again from the reset synchroniser. The section on supply good gives its requirement and the reasons for taking it from the chip.

In power-down an OR gate in front of the clock tree holds the clock of every flop high. Its second input is high in two cases only: while reset is released and `en` and every state bit are low, and while `rst_n` or `supply_good` is low. The state bits change just after a rising edge of `clk`, while `clk` is high and already holds the gate's output, so they never cut a clock pulse. `en` acts at any time. Its rise releases the clock with a falling edge, so the first rising edge that the flops see is a whole one from `clk`. A short `en` pulse that falls again while `clk` is low can give one early rising edge, but at that edge every flop except the first synchroniser has D equal to Q, so only the synchroniser can change, and that is its job. The gate and the trim latches are the kit's cells (`sg13g2_or2_1`, `sg13g2_dllrq_1`), placed in the RTL so that synthesis cannot restructure the clock path.

Reset is asserted asynchronously by a low on `rst_n` or `supply_good`, joined in one AND gate, and released through two flops of its own, whose output `core_rst_n` resets the synchroniser, `filter_en` and `ready`. The trim latches take `rst_n` itself, so a low `supply_good` leaves them open with `filter_en` low and they follow the trim pins. While either is low the clock gate is shut, because every flop that drives an output is held by its reset then. A release of reset opens the gate for the two reset flops, again with a falling edge, and the gate shuts after their second edge unless `en` is high. Reset shuts the gate only through `core_rst_n`, so the edge that shutting can make reaches flops that their reset already holds. The count has no reset. It is cleared on every edge until `filter_en` and the second synchroniser flop are both high, which is at least two edges after reset, and leaving out its reset keeps the reset net within the fanout of one cell, so the flow adds no buffers to it.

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

The filter only settles once its supply is high enough, while a count of clock periods knows nothing of the supply, so `ready` needs a supply condition. We measured where the filter stops working with the supply floor bench (`benches/supply_floor.sp`, `signoff sim signoff/baffle_wake.toml supply_floor --corner CORNER`, commit 7e1705c, biquad1 extracted, the rest schematic). It takes the code that the trim search chooses at the corner's own supply, keeps it, and steps `vdd` down in 10 mV steps, with the reference current at its full value, until the gain at 30 MHz leaves 1 dB of its value at the corner's supply. The lowest supply that still passes is the floor.

| Corner | Code | Floor |
|---|---|---|
| typical | 7 | 0.95 V |
| slow (ss, 1.08 V, -40 C) | 4 | 1.02 V |
| fast (ff, 1.32 V, 125 C) | 7 | 0.99 V |
| ss, 1.08 V, 125 C | 1 | 1.00 V |
| ff, 1.32 V, -40 C | 15 | 0.92 V |

Below the floor the gain drops steeply. At slow it reads -0.49 dB at 1.02 V and -3.0 dB at 1.01 V against its value at 1.08 V, and 17.6 dB down at 0.98 V. A supply-good threshold must therefore lie between 1.02 V and 1.08 V, a window of 60 mV (±2.9% around 1.05 V) that has to hold over process, temperature and mismatch.

We weighed a detector of the IP's own against an input from the chip. The IP has no voltage reference of its own, only the PTAT current `iref`, so a detector would compare a divided `vdd` with the gate-source voltage of an NMOS that carries a share of `iref`. For an LV NMOS of 2/1 um at 1 uA (PTAT), `benches/supply_detector.sp` reads 270 mV at typical, 349 mV at slow, 264 mV at ss, 125 C, 175 mV at fast and 260 mV at ff, -40 C (plain ngspice with the model lines of signoff's deck for each corner in front, on the deck of commit ffc4d9c, outside CI, mismatch not run). With the divider set for a trip at 1.06 V at typical, the trip point would move from 0.69 V (fast) to 1.37 V (slow), about ±0.35 V against the window of ±30 mV. Trimming one corner leaves the temperature drift of the threshold voltage, so a detector that fits needs a bandgap, which the chip's supply supervisor already has. `supply_good` is therefore an input from that supervisor, with these requirements:

| Parameter | Requirement |
|---|---|
| Rising threshold | `vdd` between 1.04 and 1.08 V |
| Falling threshold | between 1.04 V and the rising threshold |
| Delay from `vdd` above the rising threshold to `supply_good` high | any, no minimum |
| Delay from `vdd` below the falling threshold to `supply_good` low | 20 ns at most, for a supply that falls by up to 1 V/us |
| Low pulse | 3 ns at least, with edges of 1 ns at most |
| Level | CMOS on `dvdd`, as `rst_n` |

The 20 mV from the floor to the lowest threshold keep the filter working while `supply_good` falls: at 1 V/us, 20 ns is the time from 1.04 V to 1.02 V. For a faster supply fall the supervisor must be correspondingly faster. The low pulse is set by the kit flop's reset pulse width (2.1 ns at a 1.26 ns edge in the slow Liberty) behind the AND that joins the two resets. It is read from the Liberty and was not simulated on the transistors, while the logic bench takes pulses of 3 ns and more.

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

- a self-checking Icarus testbench with wakes and sleeps at 8 phases of `en` against the clock, 24 short pulses and 24 short gaps, aborted wakes, trim changes, resets, reset held with the clock running and stopped clocks, and every `supply_good` case of the table above (low at power-on, falling at six points of a wake and while `ready`, 24 pulses of 3, 15 and 27 ns at 8 phases, low during a sleep, with reset held and with the clock stopped), which prints `failures`,
- a reset test in Icarus that starts with unknown inputs, `supply_good` among them, and no clock, releases reset before `supply_good` rises, dips `supply_good` in a wake with the clock running and stopped, and counts every output bit that is ever unknown after reset (`unknown_outputs`),
- the controller in ngspice's d_cosim (Icarus) driving the transistor drivers cell at typical, with 20 ps bridge edges behind 1.8 kohm, the output resistance of the kit's smallest flip-flop, which checks `run`, `run_b`, the holds and `t0` to `t3`, and that the holds close within 20 ns of a fall of `supply_good` and before `run` falls, and prints `failures`.

The Icarus runs take the kit's own Verilog models of the clock gate and the trim latches. The d_cosim deck with the drivers loads them with an estimate of the filter's gate and wire load (6 pF on `run` and `run_b`, 0.3 pF on the holds, 0.1 pF on each trim line). A second d_cosim deck (`benches/logic/cosim_model.sp`) has the controller drive the Verilog-A filter model, fitted at typical by the model bench's own fit, with a 100 mVpp, 30 MHz tone: after each of two wakes it checks that every period of the output from the rise of `ready` to the sleep stays within 1 dB of the settled amplitude, and that `ready` stays low and the output quiet during the sleep. On the merge of the controller with the model it read 108 mVpp within 0.3 mV over both wakes, with `ready` 577 ns after `en` (`signoff sim signoff/baffle_wake.toml logic --corner typical`, model).

The planted fault `tests/faults/wake_ctrl_single_sync.patch` feeds both synchroniser flops from `en`. The logic bench reported 42 failures in Icarus, 4 in d_cosim with the drivers and none with the model on it (the patch applied to a copy of commit b565684, `signoff sim signoff/baffle_wake.toml logic --corner typical`). With the `supply_good` cases the Icarus testbench alone reports 92 failures on it (the patch applied to a copy of the RTL of commit eb876e4 and run with iverilog by hand, the two d_cosim decks not run).

## Flow

`flow/run_flow.sh` takes the RTL through the kit's stock OpenROAD flow in `$FLOW_HOME`, with its run-time files under `build/flow`. It repairs at the slow and fast corners together, times both with a 5% derate on a propagated clock, routes, fills and runs the kit's DRC deck. The deck's 13 global density rules are counted apart (`density_rules_missed`), because they hold over a whole die and not over a 110 um block. The flow takes about one minute on one thread. Three settings are there for the power-down current only: the clock tree is built without the dummy load that CTS adds to balance its leaves, its root buffer is removed after CTS so that the clock gate drives the two leaf buffers itself, and the double-drive `sg13g2_a21oi_2` is not used.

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

The figures below come from `signoff sim signoff/baffle_wake.toml BENCH` with `-j 1` and `--samples 0`. biquad1 is its extraction and every other filter cell its schematic, and in the wake, powerdown, startup and brownout benches the controller is its RTL in d_cosim, except for the `dvdd` currents, which come from the routed netlist as transistors. The run times are CPU times on the shared machine, each with its code search (about 30 s).

| Figure | Value | Source | Run |
|---|---|---|---|
| logic bench failures (Icarus, d_cosim with the drivers, d_cosim with the model) | 0, 0, 0 | RTL, drivers schematic, model | `logic --corner typical`, eb876e4, 1.6 min |
| unknown outputs after reset | 0 | RTL | the same |
| `supply_good` falling to the holds closing, d_cosim with the drivers | 3.1 ns | RTL, drivers schematic | the same |
| worst setup slack, slow and fast | 23.84 ns | routed, OpenRCX SPEF | `flow --corner typical`, db08747, 1.2 min |
| worst hold slack, slow and fast | 0.086 ns | routed, OpenRCX SPEF | the same |
| routing DRC, kit deck without density, antennas | 0 | routed | the same |
| cells | 48, of which 11 flops, 4 latches, 2 clock buffers and 6 tie cells | routed | the same |
| `dvdd` in power-down at fast, reset released | 1.437 uA | routed netlist | `benches/wake_ctrl_sleep.sp` at fast, db08747, 2.4 min |
| `dvdd` in power-down at fast, reset held, clock running, count at zero | 1.284 uA | routed netlist | the same |
| power-down current at fast, `vdd` and `dvdd` (`idd_ua`) | 4.481 uA (3.044 filter, 1.437 controller) | filter and routed netlist | `powerdown --corner fast`, ff1747c, 5.2 min |

Reset does not clear the count, so with reset held it keeps the state it powered up in, and that state moves the reset-held figure above.

The `dvdd` currents come from the powerdown bench's controller deck run on its own, through a configuration that adds it as a bench beside `signoff/baffle_wake.toml` (`build/ctrl_sleep.toml`, not committed). The same deck on the netlist of commit 86f45a6 read 1.443 and 1.302 uA. The whole powerdown bench at fast on commit ff1747c (5.2 min) read the same 1.437 and 1.284 uA, the filter's 3.044 uA, and `idd_ua` of 4.481 uA against 4.49 uA in CI4.

Start-up at the chosen code, with the supervisor's `supply_good` (the three cases of one run share its code):

| Corner | Code | Settling after the ramp, worse case | `ready` margin, reset at 0.7 of the ramp | reset after the ramp | late wake | Run time | Commit |
|---|---|---|---|---|---|---|---|
| typical | 7 | 0.467 us | 631.2 ns | 629.5 ns | 679.4 ns | 5.4 min | 33c1214 |
| slow | 4 | 0.500 us | 500.0 ns | 596.1 ns | 646.4 ns | 5.5 min | db08747 |
| fast | 7 | 0.500 us | 583.3 ns | 629.3 ns | 646.2 ns | 5.3 min | db08747 |
| ss, 1.08 V, 125 C | 1 | 0.533 us | 533.4 ns | 562.8 ns | 646.1 ns | 5.1 min | db08747 |
| ff, 1.32 V, -40 C | 15 | 0.500 us | 616.6 ns | 595.9 ns | 679.6 ns | 5.9 min | 33c1214, and the same on db08747 |

In the power-on case the filter wakes 4 to 5 periods after `supply_good` rises. At slow, for example, `supply_good` rises at 9.63 us, `filter_en` at 9.78 us, the output is within 1 dB for good from 10.03 us and `ready` rises at 10.53 us. The settling after the ramp reads one tone period in that case, because the output has settled when the ramp ends.

The supply dip of the brownout bench, with `vdd` and `dvdd` down to 0.85 V and back:

| Corner | Code | `ready` low after the dip starts | `supply_good` back to settled output | `ready` margin after the dip | `ready` high on an unsettled output | Run time | Commit |
|---|---|---|---|---|---|---|---|
| typical | 7 | 475.1 ns | 228.0 ns | 668.8 ns | 0 ns | 2.1 min | db08747 |
| slow | 4 | 190.5 ns | 213.0 ns | 681.8 ns | 0 ns | 2.1 min | db08747 |
| fast | 7 | 614.8 ns | 265.2 ns | 614.1 ns | 0 ns | 2.4 min | 33c1214 |

So through the dip `ready` falls 20 ns after the supply crosses 1.04 V, the filter sleeps, and after the supply is back the output settles some 210 to 270 ns after `supply_good` rises and at least 614 ns before `ready` rises again. The supply floor runs (`supply_floor`, commit 7e1705c) took 0.7 to 1.8 min each.

The wake rows were not rerun in this step, because `supply_good` is high there from the operating point on and the RTL leaves every other timing as it was. Their figures from the signoff run in .ci/run on a clean clone of commit 4160d1f are the latest: the wake at ss, 1.08 V, 125 C reads 200.0 ns at code 1 with a `ready` margin of 642.8 ns, and every wake margin is 642.8 ns or more.

The routed netlist as the kit's standard cells (`cells/wake_ctrl.spice`, written by `make wake-ctrl-netlist`) was also simulated alone with the drivers cell in `benches/cells/wake_ctrl_idd.sp` (`signoff sim benches/cells/cells.toml wake_ctrl_idd --corner CORNER`), on the netlist of commit db08747.

| Corner | en to run | en to hold on sleep | run to ready | dvdd, clock running | dvdd, clock stopped | Run time |
|---|---|---|---|---|---|---|
| typical | 95.3 ns | 91.1 ns | 744.3 ns | 0.011 uA | 0.009 uA | 2.3 min |
| slow | 102.3 ns | 93.0 ns | 737.6 ns | 0.002 uA | 0.001 uA | 2.7 min |
| fast | 93.3 ns | 90.5 ns | 746.2 ns | 1.43 uA | 1.43 uA | 2.5 min |

The bench ramps both supplies from zero with reset low, because at slow, -40 C ngspice found no DC operating point for the flops, and raises `supply_good` as the ramp crosses 1.04 V. The delays are at half supply and include the drivers. At fast the current is the leakage of the eleven flops and the rest of the thin-oxide cells at 125 C, and the gated clock adds nothing. That is above the plan's 1.0 uA for the controller (pending row `wake_ctrl_leakage`), but the power-down row holds.
