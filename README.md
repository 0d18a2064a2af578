# baffle-wake

baffle-wake is a duty-cycled, fourth-order, fully differential Gm-C band-pass IF filter on IHP
SG13G2. It is centred at 30 MHz with a 20 to 45 MHz Butterworth passband, for the receiver of a
sensor-node chip that powers it up for each packet. In power-down it holds every integrating node,
CMFB node and bias gate at its operating level, so a wake-up starts from the operating point and
settles in a bounded time. A 4-bit trim scales every filter capacitor from 0.8 to 1.25 of nominal.

## Block diagram

```
 inp,inn ──► biquad1 ──────────► biquad2 ───────────► buffer ──► outp,outn (2 pF each)
 (50 ohm)    (drawn)                                    source followers
             gm_in, gm_damp1,     gm_in, gm_damp2,
             gm_cell x2           gm_cell x2, gm_half
             cmfb x2, capbank x2  cmfb x2, capbank x2
                 ▲       ▲            ▲       ▲           ▲
 iref ───► bias ─┴── vbn lines (no current from vdd) ─────┘
 en, clk, rst_n,
 supply_good ─────► wake_ctrl ──► filter_en ──► drivers ── run, run_b, hold, hold_b
 trim[3:0] ───────► (trim latches) ──────────────────────── capacitor bank switches
                        └──► ready
 hold ────────────── vcm (CMFB reference), vcm_hold, vcmfb_hold
```

## Results

The figures below come from `signoff run signoff/baffle_wake.toml` on commit d5fa35a, on
2026-12-25 (run F3 of the datasheet). biquad1 is drawn, and every bench simulates its extraction
(capacitance only, with equal fingers merged into copies of one device and every parameter and
coupling kept, `make extracted`); every other block is its schematic. The wake, power-down,
start-up and supply-dip benches drive the filter through the controller `wake_ctrl` in d_cosim, and
the power-down current adds the controller's `dvdd` current from its routed netlist as transistors.
Corners: typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs resistors and capacitors;
fast is ff, 1.32 V, 125 C with bcs resistors and capacitors. Mismatch rows take 8 fixed-seed
samples. That run ended SIGNOFF PASS, with every row met and the three planted faults caught.
biquad1's own configuration, whose netlists that commit does not change, was last run in run CI8
of the datasheet.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Rejection at 6 and 150 MHz, code 7 | 20 dB min | 27.4 dB | 27.0 dB | 25.7 dB | met |
| Centre frequency after trim | 28.8 to 31.2 MHz | 29.72 MHz (code 7) | 29.55 MHz (code 4) | 30.06 MHz (code 7) | met |
| Centre frequency at code 7 | printed | 29.72 MHz | 27.17 MHz | 30.06 MHz | printed |
| Gain at 30 MHz, trimmed code | -1.5 to 1.5 dB | +0.37 dB | +0.15 dB | -0.23 dB | met |
| THD at 200 mVpp, 30 MHz | 2% max | 0.049% | 0.147% | 0.053% | met |
| THD, 8 mismatch samples | 2% max | 0.047 to 0.092% | | | met |
| Wake-up from en to 1 dB of final envelope, trimmed code | 1000 ns max | 166.7 ns | 200.0 ns | 200.0 ns | met |
| CMFB phase margin, worst of 4 loops and codes 0, 15 | 45 deg min | 61.5 deg | 65.2 deg | 58.0 deg | met |
| Active power | 16 mW max | 6.18 mW | | | met |
| Power-down current, vdd and dvdd, reference excluded | 5 uA max | | | 4.43 uA | met |
| Held level against active common mode, worst from the moment the holds close | 50 mV max | | | 28.0 mV | met |
| Dynamic range, 20 to 45 MHz (stretch) | 50 dB min | 53.1 dB | 54.3 dB | 51.9 dB | met |
| Model against transistors, centre frequency at code 7 | 3% max | 0.69% | 0.92% | 0.57% | met (model) |
| Model against transistors, THD at 200 mVpp, code 7 | -3 to 3 dB | -1.36 dB | +2.64 dB | -2.33 dB | met (model) |
| Model against transistors, in-band IM3 at -22 dBV a tone, code 7 | -3 to 3 dB | +0.37 dB | | | met (model) |
| Controller bench failures: Icarus, d_cosim with the drivers, d_cosim with the model | 0 max | 0, 0, 0 | | | met (RTL) |
| Controller outputs unknown after reset | 0 max | 0 | | | met (RTL) |
| Controller flow, worst setup and hold slack at slow and fast, 5% derate | 0 ns min | 23.84, 0.086 ns | | | met (routed) |
| Controller flow, routing DRC, kit deck and antennas | 0 max | 0 | | | met (routed) |

The wake figure is the worst of six wake-ups in one run, at the code that the trim search chooses
for the corner: from the power-down operating point, after sleeps of 0.1, 2 and 20 us, and after
sleeps of 40 and 130 ns, which end while the held nodes still recover from the sleep edge. It runs
from the rise of `en`, so it includes the controller's 2 to 3 clock periods (62.5 to 94 ns) before
the filter is enabled, and it is counted in whole periods of the 30 MHz tone. Of the 4.43 uA in
power-down, 2.99 uA is the filter's and 1.44 uA the controller's leakage with reset released and its
clock running (1.28 uA with reset held low and the count at zero; reset does not clear the count,
and its state moves this figure). The held level is read over the whole 40 us sleep from the moment
the holds close. Its worst is a dip of biquad2's first node pair about 9 ns after the holds close,
and from 20 ns on the nodes stay within 18.0 mV. The dynamic range is an estimate from `.noise`, as
ngspice has no periodic noise analysis; the filter is continuous-time, so no clocked noise is
missing from it.

Rows that the project adds, from the same run and on the same netlists: review cases, crossings
that the corners above miss, and mismatch where matching decides a figure.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Lower -3 dB edge at the chosen code | 19.2 to 20.8 MHz | 20.18 (typical), 19.86 (slow), 20.39 MHz (fast) | met |
| Upper -3 dB edge at the chosen code | 43.2 to 46.8 MHz | 43.77 (typical), 43.96 (slow), 44.30 MHz (fast) | met |
| Hold follower loop phase margin in power-down, codes 0 and 15 | 45 deg min | 58.5 (typical), 56.1 (slow), 81.8 deg (fast) | met |
| Start-up: settled within 1 dB after a 10 us supply ramp, en high, worse of reset released at 0.7 of the ramp and after it | 50 us max | 0.467 (typical), 0.500 (slow), 0.467 us (fast) | met |
| Start-up: wake-up after 50 us with en low from power-on | 1000 ns max | 166.7 (typical), 200.0 (slow), 200.0 ns (fast) | met |
| ready after the output settles, worst of six wakes | 0 ns min | 651.1 (typical), 642.9 (slow), 642.9 ns (fast) | met |
| ready after the output settles, worst of three power-on cases | 0 ns min | 629.4 (typical), 433.6 (slow), 616.6 ns (fast) | met |
| ready after the output settles, supply dip to 0.85 V with en high | 0 ns min | 669.2 (typical), 683.2 (slow), 647.8 ns (fast) | met |
| ready high while the output is more than 1 dB off, supply dip | 0 ns max | 0 ns at the three corners | met |
| Lowest supply with the gain within 1 dB | 1.04 V max | 0.95 (typical), 1.02 (slow), 0.92 V (fast), 1.01 V (ss, 1.08 V, 125 C) | met |
| Held level from the moment the holds close, slow | 50 mV max | 36.7 mV | met |
| Held level from the moment the holds close, 8 mismatch samples, fast | 50 mV max | 24.7 to 35.9 mV | met |
| Gain at 30 MHz, 8 mismatch samples, typical | -1.5 to 1.5 dB | +0.17 to +0.46 dB | met |
| Gain at 30 MHz, 8 mismatch samples, ff, 1.08 V, 125 C | -1.5 to 1.5 dB | -0.98 to -0.75 dB | met |
| Centre frequency after trim, 8 mismatch samples, typical | 28.8 to 31.2 MHz | 29.78 to 30.36 MHz | met |
| THD at 200 mVpp, ss, 1.08 V, 125 C | 2% max | 0.139% | met |
| Gain at 30 MHz, ss, 1.08 V, 125 C | -1.5 to 1.5 dB | -0.08 dB (code 1) | met |
| Wake-up, ss, 1.08 V, 125 C | 1000 ns max | 233.3 ns | met |
| ready after the output settles, ss, 1.08 V, 125 C | 0 ns min | 609.7 ns | met |
| Held level from the moment the holds close, ss, 1.08 V, 125 C | 50 mV max | 33.2 mV | met |
| Held level from 100 ns after the holds close, ss, 1.08 V, 125 C | 20 mV max | 15.7 mV | met |
| Held level from the moment the holds close, 8 mismatch samples, ss, 1.08 V, 125 C | 50 mV max | 31.6 to 37.2 mV | met |
| Active common mode of the worst node pair against vcm, ss, 1.08 V, 125 C | 20 mV max | 2.66 mV | met |
| Start-up settling and ready margin, ss, 1.08 V, 125 C (code 1) | 50 us max, 0 ns min | 0.500 us, 596.4 ns | met |
| Centre frequency after trim, ff, 1.32 V, -40 C | 28.8 to 31.2 MHz | 29.75 MHz (code 15) | met |
| Wake-up at code 15, ff, 1.32 V, -40 C | 1000 ns max | 200.0 ns | met |
| ready after the output settles, ff, 1.32 V, -40 C | 0 ns min | 642.9 ns | met |
| Start-up settling and ready margin, ff, 1.32 V, -40 C (code 15) | 50 us max, 0 ns min | 0.467 us, 616.7 ns | met |
| Gain at 30 MHz, ff, 1.08 V, 125 C | -1.5 to 1.5 dB | -0.83 dB (code 6) | met |
| CMFB phase margin, ff, 1.08 V, 125 C | 45 deg min | 60.9 deg | met |

Over every corner and crossing that the trim bench runs, the gain at the chosen code spans -0.83
(ff, 1.08 V, 125 C) to +0.86 dB (ff, 1.32 V, -40 C), within the design aim of ±1.0 dB; it spanned
2.7 dB before the input cells were resized. The trim bench prints the active common mode of every
node pair against vcm at every corner and crossing row: 1.69 mV at typical, 2.19 mV at slow and
5.04 mV at fast. ready rises 24 clock periods after the filter's enable, and `supply_good` holds
it low while the supply is below the supervisor's threshold (see Use). In the supply-floor bench
at typical, the steps at 0.96 and 0.94 V, below the supply range, took their operating points from
ngspice's transient fallback; no other bench of that run did. The other crossings (the passive
corners against the transistors, the input common mode at vcm ±30 mV) were run outside CI, mostly
on the schematic before biquad1 was drawn; `doc/crossings.md` records every run with its command
and commit.

The last whole `.ci/run` with its timing on record, CI8, took 31.3 min of wall time on 8 cores
and 207.5 min of CPU, above the aims of 25 and 180 min (pending row `ci_time`). Everything not met or not built yet is listed in `signoff/pending`,
which CI prints. Among it: the CI time, the hold follower's class-A sink, the held level's design
aim of 25 mV, the CMFB gate lines' held
level, the cell figures that miss the plan, the controller's leakage against the plan's budget,
and the model's wake.

![Response at typical](doc/response_typical.png)

The plot comes from `make response` (the function bench at typical, code 7, with biquad1
extracted, on the cells of commit 03cc706).

## biquad1 layout

biquad1, the first biquad with its two capacitor banks, is drawn by `layout/biquad1.py` from the
kit's PCells, 395 by 865 um. `signoff run signoff/biquad1.toml` in run CI8 gave: DRC zero
errors in the kit's deck, LVS matched, extraction capacitance only, the planted layout fault
caught, and its own row met on the extracted block (18.0, 18.9 and 16.0 dB of band rejection at
typical, slow and fast against 10 dB), so it ends SIGNOFF PASS. Its testbench holds biquad1 alone, with its bias lines from an NMOS diode on the reference current,
vcm, enables and code from sources, and biquad2's input as its gate capacitance. Our own measurement of two kit
rules (`make kit-rules`, in CI) finds every N+ active within 12.5 um of a substrate tie (LU.b,
20 um) and every wide-metal space within its rule, the closest a Metal5 space of exactly the
0.600 um that M5.f asks. `doc/biquad1_layout.md` gives the
floorplan, the matching and the extraction, and `doc/kit_rules.md` the rule script.

![biquad1 layout](doc/biquad1_layout.png)

## Commands

The main job, the filter's response at typical and its plot in `doc/response_typical.png` (it
builds the cells, draws and extracts biquad1 first):

    make response

The tests (design code, layout and measurement scripts):

    make test

`.ci/run` installs what it needs, builds the generated cells, draws and extracts biquad1, measures
the two kit rules, runs `make test`, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. A single bench at one corner runs with
`make sim BENCH=thd CORNER=slow`, and a cell testbench with `make cell-bench BENCH=gm_cell_ac`.

The datasheet's curves come from `make plots`, and its comparison with a conventional wake-up from
`make conventional-wake`. Both run their benches outside CI, one corner at a time on one thread,
and the wake runs take about 15 to 20 minutes each.

## Tools

The project needs `signoff`, which judges what the project builds against the specification:
the benches at every corner, and for the drawn biquad1 the kit's DRC, LVS (Magic and netgen) and
extraction. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45
with the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module for the layout scripts, and
Python 3 with its venv module: the Makefile makes a venv under `build/` from `requirements.txt`
(pytest, matplotlib, klayout, psutil). The controller's benches need Icarus Verilog with ngspice's
`ivlng` library for d_cosim, and the OpenROAD flow scripts in `$FLOW_HOME` with Yosys, OpenROAD and
KLayout.

## Use

The chip must supply a reference current into `iref` that is proportional to absolute
temperature, 20 uA at 27 C. With a constant current the transconductors' Gm would drift by about
-19% at 125 C and +21% at -40 C, more than the trim can take out. The reference stays on in
power-down. The input is DC-coupled, and its common mode must equal the `vcm` pin within 30 mV.
In active mode `vcm` comes from a switched divider of about 18 kohm (15 uA at typical); in
power-down that divider is off and `vcm` comes from a string of several megohms, so it must not
be loaded with more than gate leakage.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode at vcm |
| outp, outn | out | differential output, 2 pF per side |
| en | in | high for active, low for power-down |
| trim0 to trim3 | in | capacitor trim code, 0 gives 0.8 C and 15 gives 1.25 C |
| iref | in | PTAT reference current, 20 uA at 27 C |
| vcm | out | common-mode reference for the driving stage |
| vdd, vss | supply | 1.08 to 1.32 V |

The pins `en` and `trim0` to `trim3` reach the filter through the controller `wake_ctrl`, which
has these pins of its own:

| Pin | Direction | Function |
|---|---|---|
| clk | in | 32 MHz system clock |
| rst_n | in | asynchronous reset, low active, released through two flops |
| supply_good | in | high while vdd is above the supervisor's threshold; a low resets the controller, puts the filter to sleep and holds ready low |
| ready | out | high 24 clock periods (750 ns) after the filter is enabled, low while supply_good is low |
| dvdd | supply | the controller's supply, equal to vdd |

The filter wakes and sleeps 2 to 3 clock periods after `en` moves. A trim code written while the
filter runs is taken when it goes to sleep. While `rst_n` is low the controller holds the filter
powered down and stops its own clock, so a chip that keeps it in reset draws only the controller's
leakage, which moves with the state that the count powered up in (Results).

The chip's supply supervisor drives `supply_good`. Its rising and falling thresholds must lie
within 1.04 to 1.08 V (falling at or below rising), because the filter keeps its gain within 1 dB
down to 1.02 V at the slowest corner. It may rise with no delay, must fall within 20 ns for supply
falls up to 1 V/us, and its low pulses must last at least 3 ns with edges of at most 1 ns. `iref`
must hold its value while `supply_good` is high. After a power-on or a supply dip the filter wakes
4 to 5 clock periods after `supply_good` rises, and `ready` rises 24 periods later. A detector of
the IP's own was weighed and not built: a threshold from a device's Vgs moves by about ±0.35 V over
the corners, against the 40 mV between the filter's lowest working supply and 1.08 V
(`doc/wake_ctrl.md`).

## Design

Each biquad is a loop of two integrators. The first node carries the input cell, a damping cell
and the feedback cell, and the second carries the forward cell. The capacitors follow from the
band-pass Butterworth pole pairs (Bozomitu and Cehan, "A VLSI implementation of a new low voltage
4th order differential Gm-C band-pass filters for different approximation in CMOS technology",
Section II). `design/filter_design.py` computes them, carries the node losses into the damping
cells, sizes the input cells for the gain, and takes a calibration from the whole filter's trim
run at typical with biquad1 extracted (`design/calibration.json`). The generated cells (`gm_in`,
`gm_half`, `gm_damp1`, `gm_damp2` and the four capacitor banks) come from `cells/gen_gm.py` and
`cells/gen_capbank.py`. Every other cell is hand-written SPICE.

The transconductor is an NMOS pair with split tails and triode degeneration gated by the inputs.
The two input cells have a narrower pair over a shorter degeneration than the loop cells, so that
their Gm rises towards 125 C against the loop cells' and the gain at 30 MHz follows the node
losses, which grow with temperature as the cells' Gm/go falls (design note on the gain spread).
Each capacitor bank is built from equal unit MIM capacitors, the trim LSB, with bottom-plate
switches for the trim bits. In power-down, footers and thick-oxide headers in series with the
current sources cut every branch, while the bias lines stay at their level because they are gate
lines of the reference diode. Each footer is a thin-oxide switch on `run` next to the pair's
source, over a thick-oxide device that blocks its leakage and turns off only after the switch, so
that the thick device's channel charge never reaches the held nodes (design note on the held
nodes' dip). The CMFB gate lines are held at the level of a replica load, and every capacitor node
at the output of a follower on vcm. The drivers close the holds before they cut the branches on
sleep, and time the cut of `run` against `run_b` with resistor-limited edges. On wake the footers
and headers are meant to turn on before the holds open; in a testbench of the drivers alone at
ss, 1.08 V, -40 C the slower `run` edge reaches 90% of vdd about 1.4 ns after `hold` falls
(pending row `drivers_wake_order`; the wake rows are met). The hold cell switches in the stiff vcm
divider in active mode and ties the follower's output to vcm there, so that no node floats.

Further reading: `doc/datasheet.md` (the figures over corners, the curves and the comparison with
a conventional wake-up), `doc/design_review.rst` (the review of the plan, of the first cut and of
the whole specification built, and the run that covers each finding), `doc/crossings.md` (crossing and mismatch runs), `doc/notes/`
(design failures met, with cause and fix), `doc/model.md` (the Verilog-A model, its fit and its
agreement with the transistors), `doc/model_records.md` (IM3, long spectrum and wake on the
model) and `doc/wake_ctrl.md` (the wake controller, its benches and its flow).

## Repository

| Folder | Contents |
|---|---|
| rtl/ | the wake controller in SystemVerilog |
| flow/ | the controller's OpenROAD flow script and its configuration |
| cells/ | one SPICE subcircuit a file, the generators, and the routed controller as standard cells |
| benches/ | ngspice testbenches, their shared fixtures (with and without the controller) and code search, and the Python post steps and command benches |
| benches/logic/ | the controller's Icarus testbenches, reset test and d_cosim decks |
| benches/cells/ | testbenches of single cells, behind the cell figures on the pending list |
| design/ | design values and their inputs |
| layout/ | the biquad1 layout script, the extraction reducer, the kit-rule script and the renderer |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| scripts/ | the response plot, the datasheet plots and the records on the model |
| tests/cases/ | tests of the design code, layout and measurement scripts |
| tests/faults/ | planted faults, each a patch applied to a copy |
| model/ | the Verilog-A blocks of the model and the model filter `bpf_model` |
| doc/ | design review, crossings, layout and kit-rule notes, design notes and plots |
