# baffle-wake datasheet

baffle-wake is a fourth-order, fully differential Gm-C band-pass filter for a 30 MHz receiver IF,
on IHP SG13G2. It passes 20 to 45 MHz with a Butterworth shape, takes its input from a 50 ohm
differential source and drives 2 pF on each output. It is meant for the receiver of an industrial
wireless sensor-node chip that powers the IF down between packets.

A conventional Gm-C filter restarts its bias lines and common-mode loops from zero at each
wake-up. baffle-wake keeps its reference current flowing in power-down and holds every integrating
node, CMFB node and bias gate at its operating level, so each wake-up starts from the operating
point. Counted from the rise of en, through the controller's 2 to 3 clock periods, it settles to
within 1 dB of its final envelope in 167 to 233 ns at the three corners and at every crossing that
CI runs, ss, 1.08 V, 125 C and ff, 1.32 V, -40 C among them. A 4-bit trim scales every filter
capacitor from 0.8 to 1.25 of nominal and puts the centre within 30 MHz ±4% at every corner.

![Response at three corners](response_corners.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, DC-coupled, common mode at vcm |
| outp, outn | out | differential output, source followers, 2 pF per side |
| en | in | high for active, low for power-down |
| trim0 to trim3 | in | binary capacitor trim code with trim0 as the LSB, code 0 gives 0.8 C and 15 gives 1.25 C |
| iref | in | PTAT reference current, 20 uA at 27 C, on in power-down |
| vcm | out | common-mode reference for the driving stage, 0.648 vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

The controller wake_ctrl sits between the pins en and trim0 to trim3 and the filter's drivers. Its
own pins are below. It runs from dvdd, which equals vdd.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 32 MHz system clock |
| rst_n | in | asynchronous reset, low active; while low the filter is powered down and the controller's clock is stopped; its release is synchronised |
| supply_good | in | from the chip's supply supervisor, high while vdd is above its threshold; a low acts as a reset |
| ready | out | high once the filter has had 24 clock periods (750 ns) to wake; low while supply_good is low |
| dvdd | supply | the controller's supply, equal to vdd |

## Use

**Supply and temperature.** vdd is 1.08 to 1.32 V over -40 to 125 C.

**Reference current.** The chip must supply a current into iref that is proportional to absolute
temperature, 20 uA at 27 C (15.5 uA at -40 C and 26.5 uA at 125 C). iref is the drain and gate of
an NMOS diode, and every bias line of the filter is a gate line of that diode. The current must stay
on in power-down, because it holds the bias lines at their level. A constant current will not do.
Gm of the degenerated pairs would drift by about -19% at 125 C and +21% at -40 C, which uses up the
trim range on its own, while the PTAT current leaves about ±7%.

**vcm and the input common mode.** The input common mode must equal vcm within 30 mV. In active mode
vcm comes from a switched divider of about 18 kohm (15 uA at typical). In power-down that divider is
off and vcm comes from an always-on string of several megohms, so vcm must be loaded with nothing
more than gate leakage.

**Load.** Each output may carry 2 pF to vss. Every figure below was measured with that load and with
25 ohm of source resistance on each side.

**Trim.** The code must be chosen per die. In run F3 the trim search chose code 7 at typical, 4
at slow and 7 at fast, code 15 at fast process, 1.32 V and -40 C, where Gm is highest, code 1 at
ss, 1.08 V, 125 C and code 6 at ff, 1.08 V, 125 C. The response at codes 0, 7 and 15 is shown
below.

**Controller.** dvdd is the digital supply at the level of vdd, and clk is the 32 MHz system
clock, which the benches drive through 200 ohm with 1 ns edges (0.2 ns in the controller's own
current runs). rst_n must be low until dvdd is up, and its release takes two clock edges. While
rst_n is low the controller holds the filter powered down and shuts its own clock gate, so every
flop that drives an output stays in reset and the count keeps its state, whether the clock runs or
not. en is synchronised by two flops, so the filter
wakes and sleeps 2 to 3 clock periods (62.5 to 94 ns) after en moves. A pulse or gap of en shorter
than a clock period is either taken as one period or ignored. The trim pins pass to the capacitor
banks while the filter is powered down and are latched while it runs, so a change of the trim pins
while the filter is active is taken when it goes to sleep. In power-down the controller stops the
clock of every flop, and en starts it again without a clock edge. The clock must keep running
while en is high, because a stopped clock also stops the controller from putting the filter to
sleep.

**Supply good.** The chip's supply supervisor drives supply_good, which joins rst_n in front of the
reset synchroniser. While it is low the controller is held as in reset: filter_en and ready are
low, the filter sleeps and the clock gate is shut, while the trim latches keep their code. The
supervisor must meet the following, because the filter keeps its gain at 30 MHz within 1 dB of its
value down to 1.02 V at slow and 1.01 V at ss, 1.08 V, 125 C (rows supply_floor):

| Requirement | Value |
|---|---|
| Rising and falling thresholds | within 1.04 to 1.08 V, falling at or below rising |
| Delay of the fall | 20 ns at most for supply falls up to 1 V/us |
| Delay of the rise | none needed |
| Low pulse | 3 ns at least, with edges of 1 ns at most |
| iref | holds its value while supply_good is high |

A detector of the IP's own was weighed against this input. A threshold taken from a device's Vgs
at a PTAT share of iref moves by about ±0.35 V over the corners, against the 40 mV between the
filter's lowest working supply and 1.08 V, so the threshold is left to the chip's supervisor,
which has a bandgap to compare against.

**ready.** ready rises 24 periods (750 ns) after the filter's own enable, and after a power-on or
a supply dip the filter is enabled 4 to 5 periods after supply_good rises. The figures of ready
against the settled output are under Performance.

**Power-down.** With en low the supply current of vdd and dvdd together, without the reference
current, is 4.43 uA at fast process, 1.32 V and 125 C (run F3): 2.99 uA for the filter and 1.44 uA
for the controller's routed netlist as transistors with reset released and its clock running,
against 1.28 uA with reset held low and the count at zero. Reset does not clear the count, and its
state moves the current with reset held, so the row counts the reset-released case and this one. The
integrating nodes are read against their active common mode over the whole 40 us sleep, from the
moment the holds close. At fast the worst is a dip of 28.0 mV of biquad2's first node pair about 9
ns after the holds close. Over the whole sleep the nodes stay within 36.7 mV at slow and 33.2 mV at
ss, 1.08 V, 125 C, and at that crossing within 15.7 mV from 100 ns after the holds close. Every
wake-up after a sleep of 40 ns to 20 us settles within 233.3 ns at the three corners and the two
wake crossings.

## Performance

Min and max are over the three corners and the crossings that CI runs as rows of their own. Every
figure in this table comes from `signoff run signoff/baffle_wake.toml` on commit d5fa35a (run F3
below), with biquad1 extracted as drawn, every other block on its schematic and the controller in d_cosim in the wake,
power-down, start-up and supply-dip benches, unless the table names another run. The corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C,
bcs passives). A crossing is named by process, supply and temperature.

| Row | Limit | Min | Typical | Max | Status |
|---|---|---|---|---|---|
| Rejection at 6 and 150 MHz against 30 MHz, code 7 | 20 dB min | 25.7 dB (fast) | 27.4 dB | 27.4 dB (typical) | met |
| Centre frequency after trim, best code | 28.8 to 31.2 MHz | 29.55 MHz (slow, code 4) | 29.72 MHz (code 7) | 30.25 MHz (ff, 1.08 V, 125 C, code 6) | met |
| Centre frequency at code 7 | no limit | 24.77 MHz (ss, 1.08 V, 125 C) | 29.72 MHz | 36.19 MHz (ff, 1.32 V, -40 C) | printed |
| Lower -3 dB edge, chosen code | 19.2 to 20.8 MHz | 19.86 MHz (slow) | 20.18 MHz | 20.40 MHz (ff, 1.08 V, 125 C) | met |
| Upper -3 dB edge, chosen code | 43.2 to 46.8 MHz | 43.50 MHz (ff, 1.32 V, -40 C) | 43.77 MHz | 44.86 MHz (ff, 1.08 V, 125 C) | met |
| Gain at 30 MHz, chosen code | -1.5 to 1.5 dB | -0.83 dB (ff, 1.08 V, 125 C) | +0.37 dB | +0.86 dB (ff, 1.32 V, -40 C) | met |
| THD at 200 mVpp and 30 MHz | 2% max | 0.049% (typical) | 0.049% | 0.147% (slow) | met |
| Wake-up from en to within 1 dB of the final envelope, chosen code | 1000 ns max | 166.7 ns (typical) | 166.7 ns | 233.3 ns (ss, 1.08 V, 125 C) | met |
| ready after the output settles, worst of six wakes | 0 ns min | 609.7 ns (ss, 1.08 V, 125 C) | 651.1 ns | 651.1 ns (typical) | met |
| ready after the output settles, worst of the power-on cases | 0 ns min | 433.6 ns (slow) | 629.4 ns | 629.4 ns (typical) | met |
| ready after the output settles, supply dip to 0.85 V | 0 ns min | 647.8 ns (fast) | 669.2 ns | 683.2 ns (slow) | met |
| ready high on an output more than 1 dB off, supply dip | 0 ns max | | 0 ns | 0 ns | met |
| Lowest supply with the gain at 30 MHz within 1 dB | 1.04 V max | 0.92 V (fast) | 0.95 V | 1.02 V (slow) | met |
| CMFB phase margin, worst of four loops at codes 0 and 15 | 45 deg min | 58.0 deg (fast) | 61.5 deg | 65.2 deg (slow) | met |
| Active power, typical only | 16 mW max | | 6.18 mW | | met |
| Power-down current of vdd and dvdd without iref, fast only | 5 uA max | | | 4.43 uA | met |
| Held level against active common mode, worst from the moment the holds close, fast | 50 mV max | | | 28.0 mV | met |
| The same from 50 ns after the holds close, fast | printed | | | 18.0 mV | printed |
| Held level, worst from the moment the holds close, slow and ss, 1.08 V, 125 C | 50 mV max | 33.2 mV (ss, 1.08 V, 125 C) | | 36.7 mV (slow) | met |
| Held level from 100 ns after the holds close, ss, 1.08 V, 125 C | 20 mV max | | | 15.7 mV | met |
| Active common mode of the worst node pair against vcm | 20 mV max at ss, 1.08 V, 125 C | 1.69 mV (typical) | 1.69 mV | 5.04 mV (fast) | met |
| Dynamic range, 200 mVpp against noise from 20 to 45 MHz (stretch) | 50 dB min | 51.9 dB (fast) | 53.1 dB | 54.3 dB (slow) | met |
| Phase margin of the vcm_hold follower in power-down | 45 deg min | 56.1 deg (slow) | 58.5 deg | 81.8 deg (fast) | met |
| Settling after a 10 us supply ramp with en high, worse of two reset cases | 50 us max | 0.467 us (typical, fast) | 0.467 us | 0.500 us (slow, ss, 1.08 V, 125 C) | met |
| Wake-up after 50 us with en low from power-on | 1000 ns max | 166.7 ns (typical) | 166.7 ns | 200.0 ns (slow, fast) | met |
| Model against transistors, centre frequency at code 7 (model) | 3% max | 0.57% (fast) | 0.69% | 0.92% (slow) | met |
| Model against transistors, THD at 200 mVpp and 30 MHz, code 7 (model) | -3 to 3 dB | -2.33 dB (fast) | -1.36 dB | +2.64 dB (slow) | met |
| Model against transistors, in-band IM3 at -22 dBV a tone, typical only (model) | -3 to 3 dB | | +0.37 dB | | met |
| Controller bench failures and unknown outputs after reset (RTL) | 0 max | | 0, 0 | | met |
| Controller setup and hold slack, slow and fast with 5% derate (routed) | 0 ns min | 0.086 ns hold | | 23.84 ns setup | met |
| Controller routing, DRC and antenna violations (routed) | 0 max | | 0 | | met |

The wake-up figure is the worst of six wake-ups in one run, at the code that the trim search
chooses for the corner: from the DC power-down state, after sleeps of 0.1, 2 and 20 us, and after
sleeps of 40 and 130 ns, the shortest that the controller passes and four periods, which end while
the held nodes still recover from the sleep edge. It runs from the rise of en, through the
controller, and is counted in whole periods of the 30 MHz tone, so it moves in steps of 33 ns. The
start-up settling runs from the end of the supply ramp at the code that the trim search chooses,
and is the worse of two cases: reset released at 7 us inside the 10 us ramp with the clock running
from its start, and reset released 200 ns after the ramp. In the supply-dip case the supply falls
from its corner value to 0.85 V and back with en high, supply_good follows it as a supervisor with
a 1.04 V threshold would, and ready falls 20 ns after vdd crosses 1.04 V. The supply floor steps
vdd down by 10 mV at the chosen code until the gain at 30 MHz leaves 1 dB of its value; at slow its
steps at 0.96 and 0.94 V at typical, below the supply range, took their operating points from
ngspice's transient fallback. The dynamic
range is an estimate from `.noise`, because ngspice has no periodic noise analysis. The filter is
continuous-time, so no clocked noise is left out of it.

Mismatch, with 8 fixed-seed samples in the same run:

| Row | Corner | Samples | Limit | Status |
|---|---|---|---|---|
| THD at 200 mVpp | typical | 0.047 to 0.092% | 2% max | met |
| Gain at 30 MHz | typical | +0.17 to +0.46 dB | -1.5 to 1.5 dB | met |
| Gain at 30 MHz | ff, 1.08 V, 125 C | -0.98 to -0.75 dB | -1.5 to 1.5 dB | met |
| Centre frequency after trim | typical | 29.78 to 30.36 MHz | 28.8 to 31.2 MHz | met |
| Held level from the moment the holds close | fast | 24.7 to 35.9 mV | 50 mV max | met |
| Held level from the moment the holds close | ss, 1.08 V, 125 C | 31.6 to 37.2 mV | 50 mV max | met |

### Outside the corners

Some crossings were run once outside CI and read beyond the table above. They ran on the
schematic of biquad1, before it was drawn, and on the cells of their commits.

| Crossing | Figure | Run | Netlist |
|---|---|---|---|
| ff, 1.32 V, -40 C | centre frequency at code 7 36.71 MHz | crossing run on commit ae8ab5d | schematic |
| ff, wcs passives, 1.32 V, 125 C | centre frequency at code 7 25.60 MHz | crossing run on commit ae8ab5d | schematic |
| input common mode at vcm ±30 mV, typical and slow | every figure within the rows once the hold was repaired | crossing runs on commits ae8ab5d and ff73e4b | schematic |

ss, 1.08 V, 125 C, once listed here with a held level of 85.9 mV, is now a CI crossing with its own
rows, and meets them (table above). The document "Crossings and mismatch" records every one of
these runs with its command.

## Curves

Every curve comes from a make target that runs its own benches, one corner at a time on one thread,
through `benches/datasheet/datasheet.toml`. That configuration simulates the same netlists as
`signoff sim signoff/baffle_wake.toml`, biquad1 extracted and every other block on its schematic.
The runs are listed at the end with their commands.

The response at code 7 over the three corners (run R2, at the top of this page) and at codes 0, 7
and 15 at typical (run R3) shows the trim moving the whole band, from code 0 (the smallest
capacitors and the highest band) to code 15.

![Response at three codes](response_codes.png)

THD at 30 MHz against the differential output level, at typical with the trimmed code (run R4). It
reads 0.0034% at 50 mVpp, 0.049% at 200 mVpp and 0.22% at 400 mVpp. It grows 3.6 times from 50 to
100 mVpp and 4.5 times from 200 to 400 mVpp, so it is third order over the range.

![THD against output level](thd_level.png)

The output envelope of a 100 mVpp tone at 30 MHz after en rises, for the first wake-up, which
starts from the DC power-down state, at the code that the trim search chooses (runs R5 and R8).
The envelope is taken over each period of the tone, and the first 2 to 3 clock periods are the
controller's. The first wake settles within 1 dB in 166.7 ns at the three corners and in 200.0 ns
at ss, 1.08 V, 125 C (code 1), where the wakes after a sleep of 2 or 20 us take 233.3 ns.

![Wake envelope](wake_envelope.png)

Each integrating node against the active common mode of its pair, from the moment the holds close
through the rest of a 40 us sleep at fast (run R6). en falls at 2.0 us and the holds close 82 ns
later, after the controller. The dashed lines are the 50 mV limit. From 20 ns after the holds
close the nodes stay within 18.0 mV, and they settle 6 to 8 mV above their active level by the end
of the sleep.

![Held levels over a sleep](held_level.png)

The same nodes over the first 300 ns after the holds close (run R6). Within 3 ns the second node
pair of biquad2 kicks up by 26.5 mV, and about 9 ns after the holds close the first node pair of
biquad2 (m2p, m2n) dips by 28.0 mV, the worst of the sleep, which sets the held-level figure at
fast. From 20 ns on every node lies within 18.0 mV of its level. The footers cut against the
headers through the run sleep resistor, set on biquad1 as drawn (design note on the held nodes'
dip).

![Held levels at the sleep edge](held_edge.png)

Two-tone intermodulation at 29 and 31 MHz. On the transistors at typical and code 7, in the model
bench of run F3, the larger of the products at 27 and 33 MHz reads -59.5 dBc at -22 dBV of output
per tone (differential amplitude), which gives an input intercept of 7.4 dBV. The products at 87
and 89 MHz read -60.2 dBc. The Verilog-A model fitted in the same run reads -59.2 dBc and an input
intercept of 7.0 dBV, within 0.4 dB of the transistors (row `model_im3`). The plot is the model's
sweep against level (model records). The datasheet's own im3 bench (run T1) was not run again on
the resized input cells, and its figures of -56.0 dBc and 5.5 dBV are of the cells before.

![IM3 on the model](model_im3.png)

Differential output noise density at the trimmed code over the passband (run R7). At 30 MHz it is
32.0 nV/rtHz at typical, 27.5 at slow and 37.5 at fast.

![Output noise density](noise_density.png)


The layout of biquad1 with its two capacitor banks, 395 by 865 um, drawn from the kit's PCells
(`make layout-png`). It passes the kit's DRC with no error and matches its schematic in LVS in the
CI runs, and every figure on this page simulates its extraction.

![biquad1 layout](biquad1_layout.png)

## Wake-up against a conventional filter

To show what the holds buy, we woke the same filter as a conventional one would be woken. A patch
applied to a copy of the project cuts the reference current together with en and never closes the
holds, and the wake bench of the copy starts every integrating node and CMFB line from zero. The
bias lines start from zero by themselves, because the reference diode carries no current in
power-down. vcm still comes from its always-on string, so the conventional case is given a head
start there. The copy runs the trim search as the product's wake bench does, then records one
wake-up for 10 us after en rises, and a wake-up that had not settled by the end of the record
would read as "more than" that time. The product's figure is its first wake-up, which also starts
from the DC power-down state, and the worst of its six wakes is given beside it (run C2).

| Corner | baffle-wake, first wake | worst of six | Conventional | Ratio |
|---|---|---|---|---|
| typical | 166.7 ns | 166.7 ns | 600.0 ns | 3.6 |
| slow | 166.7 ns | 200.0 ns | 866.7 ns | 5.2 |
| fast | 166.7 ns | 200.0 ns | 400.0 ns | 2.4 |
| ss, 1.08 V, 125 C | 200.0 ns | 233.3 ns | 566.7 ns | 2.8 |

Both columns run from the rise of en through the controller, so each includes its 2 to 3 clock
periods. The conventional filter puts out almost nothing for the first few hundred nanoseconds while
its bias lines and CMFB loops come up, and then settles within a few periods. It meets the 1 us row
at these corners too, with 133 ns to spare at slow. The holds buy a factor of 2.4 to 5.2, and the
product also wakes within its worst figure after sleeps of 40 ns to 20 us, while the conventional
copy was woken only from its DC power-down state.

![Held against conventional wake](wake_conventional.png)

`make conventional-wake` runs the product's and the copy's wake benches at the three corners and at
ss, 1.08 V and 125 C, prints the table above from `benches/wake_compare.py`, and plots both
envelopes at the three corners. The patch is `benches/conventional/conventional_wake.patch`.

## Runs

| Run | Command | Cells and benches of commit | CPU time |
|---|---|---|---|
| CI | `signoff run signoff/baffle_wake.toml` in `.ci/run`, on a clean clone | 03cc706 | |
| CI2 | the same, with the model, the controller and its flow | 271f86f | |
| CI3 | the same, with the controller in the wake, power-down and start-up benches | 7c34673 | |
| CI4 | the whole `.ci/run` on a clean clone, with CI=true and an empty HOME, on 8 cores: the held state's repairs, the controller in reset, start-up with the filter running, ready, biquad1 alone, the wake at the chosen code and the model's distortion | 4160d1f | 101.7 min for the whole of `.ci/run` (16.8 min wall) |
| CI8 | the whole `.ci/run` on a clean clone, with CI=true and an empty HOME, on 8 cores: the split footers, the input cells that follow the node losses, supply_good, the start-up at the chosen code, the supply dip and floor, and the model's IM3 | 66ce5c8 | 207.5 min for the whole of `.ci/run` (31.3 min wall) |
| F3 | `signoff run signoff/baffle_wake.toml` on 8 cores, with biquad1's extraction merged by m and the run sleep resistor at 38u | d5fa35a | 197 min (28.3 min wall), that configuration alone |
| M1 | `make model-im3` (the model bench at typical for the cards, then the model alone) | 0703f7b | |
| T1 | `make build/datasheet/im3.log` (`... im3 --corner typical --at level=-28,-22 -j 1`) | 65406fe, cells of 4160d1f | 7.5 min |
| R1, R2 | `make doc/response_corners.png`, which runs `signoff sim benches/datasheet/datasheet.toml response --corner typical,slow,fast -j 1` | b406365 | |
| R3 | `make doc/response_codes.png` (`... response --corner typical --at code=0,7,15 -j 1`) | b406365 | |
| R4 | `make doc/thd_level.png` (`... thd --corner typical --at level=0.05,0.1,0.2,0.3,0.4 -j 1`) | b406365 | |
| R5 | `make doc/wake_envelope.png` (`... wake --corner C -j 1` for each corner, the trim search and then the wake at its code) | b406365 | |
| R6 | `make doc/held_level.png doc/held_edge.png` (`... powerdown --corner fast -j 1`, the filter's deck alone) | b406365 | |
| R7 | `make doc/noise_density.png` (`... noise --corner C -j 1` for each corner) | b406365 | |
| R8 | `make build/datasheet/wake_slow_hot.log` (`... wake --corner slow --at temp=125 -j 1`) | b406365 | |
| C2 | `make conventional-wake`, the patched copy's `... wake --corner C -j 1` for each corner, and with `--corner slow --at temp=125` | b406365 | |

Every run simulates biquad1 extracted and every other block on its schematic, C2 with the patch
applied, and R5, R6, R8 and C2 with the controller in d_cosim. R1 to R8 and C2 ran in one `make
-j8 plots conventional-wake`, 101.6 min of CPU and 17.8 min of wall time on 8 cores. They ran with
`itl1=1000` alone in the options, before `noopiter` joined it in d5fa35a, which changes how an
operating point is reached and not the point itself (the trim bench at typical read the same
figures with both). Where they overlap with F3 they read the same figures: 166.7 ns of first
wake-up at typical and 28.0 mV of held level at fast.

M1 and T1 ran on the cells of the commits they name and were not run again on the resized input
cells. The model's IM3 of this page comes from the model bench in F3. CI, CI2 and CI3 are of the
commits they name.
