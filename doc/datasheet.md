# baffle-wake datasheet

baffle-wake is a fourth-order, fully differential Gm-C band-pass filter for a 30 MHz receiver IF,
on IHP SG13G2. It passes 20 to 45 MHz with a Butterworth shape, takes its input from a 50 ohm
differential source and drives 2 pF on each output. It is meant for the receiver of an industrial
wireless sensor-node chip that powers the IF down between packets.

A conventional Gm-C filter restarts its bias lines and common-mode loops from zero at each
wake-up. baffle-wake keeps its reference current flowing in power-down and holds every integrating
node, CMFB node and bias gate at its operating level, so each wake-up starts from the operating
point. Counted from the rise of en, through the controller's 2 to 3 clock periods, it settles to
within 1 dB of its final envelope in 167 to 267 ns over the three corners, and in 567 ns at the
slowest crossing that CI runs. A 4-bit trim scales every filter capacitor from 0.8
to 1.25 of nominal and puts the centre within 30 MHz ±4% at every corner.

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
| rst_n | in | asynchronous reset, low active; its release is synchronised |
| ready | out | high once the filter has had 24 clock periods (750 ns) to wake |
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

**Trim.** The code must be chosen per die. In our simulations the best code is 7 at typical, 4 at
slow and 7 at fast, and code 15 at fast process, 1.32 V and -40 C, where Gm is highest. The response
at codes 0, 7 and 15 is shown below.

**Controller.** dvdd is the digital supply at the level of vdd, and clk is the 32 MHz system
clock, which the benches drive through 200 ohm with 1 ns edges (0.2 ns in the controller's own
current runs). rst_n must be low until dvdd is up, and its release takes two clock edges. en is synchronised by two flops, so the filter wakes and sleeps 2 to 3 clock periods
(62.5 to 94 ns) after en moves, and ready rises 24 periods (750 ns) after the filter's own enable,
which covers its slowest wake in CI with about 250 ns to spare. A pulse or gap of en shorter than a
clock period is either taken as one period or ignored. The trim pins pass to the capacitor banks
while the filter is powered down and are latched while it runs, so a change of the trim pins while
the filter is active is taken when it goes to sleep. In power-down the controller stops the clock
of every flop, and en starts it again without a clock edge. Its routed netlist as the kit's
standard cells draws 1.45 uA from dvdd at fast, 1.32 V, 125 C, with the clock running or not,
0.011 uA at typical and 0.001 uA at slow (`signoff sim benches/cells/cells.toml wake_ctrl_idd
--corner C`, routed netlist as transistors). The clock must keep running while en is high, because
a stopped clock also stops the controller from putting the filter to sleep.

**Power-down.** With en low the supply current of vdd and dvdd together, without the reference
current, is 4.49 uA at fast process, 1.32 V and 125 C: 3.03 uA for the filter and 1.46 uA for the
controller with its clock running. The integrating nodes stay within 13.3 mV of their active common
mode over a 40 us sleep at fast (19.0 mV at slow). A wake-up after a sleep of 0.1, 2 or 20 us
settles within the time of the first one at the three corners. At ss, 1.08 V, 125 C the wake after
the 20 us sleep is the slowest, 567 ns against 467 ns for the first one.

## Performance

Min and max are over the three corners and the crossings that CI runs as rows of their own. Every
figure in this table comes from CI's `signoff run` on commit 7c34673 (run CI3 below), with biquad1
extracted, every other block on its schematic and the controller in d_cosim in the wake, power-down
and start-up benches, unless the table names another run. The corners
are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C,
bcs passives). A crossing is named by process, supply and temperature.

| Row | Limit | Min | Typical | Max | Status |
|---|---|---|---|---|---|
| Rejection at 6 and 150 MHz against 30 MHz, code 7 | 20 dB min | 25.7 dB (fast) | 27.4 dB | 27.4 dB (typical) | met |
| Rejection at 1 MHz against 30 MHz, code 7 (run R1) | no limit | 35.6 dB (fast) | 39.8 dB | 42.4 dB (slow) | printed |
| Rejection at DC against 30 MHz, code 7, read at 1 Hz (run R1) | no limit | 36.2 dB (fast) | 40.6 dB | 43.6 dB (slow) | printed |
| Centre frequency after trim, best code | 28.8 to 31.2 MHz | 29.55 MHz (slow, code 4) | 29.75 MHz (code 7) | 30.08 MHz (fast, code 7) | met |
| Centre frequency at code 7 | no limit | 27.19 MHz (slow) | 29.75 MHz | 30.08 MHz (fast) | printed |
| Lower -3 dB edge, chosen code | 19.2 to 20.8 MHz | 19.81 MHz (slow) | 20.15 MHz | 20.35 MHz (fast) | met |
| Upper -3 dB edge, chosen code | 43.2 to 46.8 MHz | 43.93 MHz (typical) | 43.93 MHz | 44.45 MHz (fast) | met |
| Gain at 30 MHz, chosen code | -1.5 to 1.5 dB | -1.36 dB (ff, 1.08 V, 125 C) | +0.46 dB | +0.97 dB (slow) | met |
| THD at 200 mVpp and 30 MHz | 2% max | 0.072% (fast) | 0.090% | 0.200% (ss, 1.08 V, 125 C) | met |
| Wake-up from en to within 1 dB of the final envelope | 1000 ns max | 166.7 ns (typical) | 166.7 ns | 566.7 ns (ss, 1.08 V, 125 C) | met |
| CMFB phase margin, worst of four loops at codes 0 and 15 | 45 deg min | 59.7 deg (fast) | 64.1 deg | 69.2 deg (slow) | met |
| Active power, typical only | 16 mW max | | 6.18 mW | | met |
| Power-down current of vdd and dvdd without iref, fast only | 5 uA max | | | 4.49 uA | met |
| Held level against active common mode, worst over a 40 us sleep | 50 mV max | 13.3 mV (fast) | | 19.0 mV (slow) | met |
| Dynamic range, 200 mVpp against noise from 20 to 45 MHz (stretch) | 50 dB min | 51.9 dB (fast) | 53.1 dB | 54.2 dB (slow) | met |
| Phase margin of the vcm_hold follower in power-down | 45 deg min | 56.4 deg (slow) | 58.8 deg | 81.4 deg (fast) | met |
| Settling after a 10 us supply ramp with en high | 50 us max | 0.467 us (typical) | 0.467 us | 0.667 us (slow) | met |
| Wake-up after 50 us with en low from power-on | 1000 ns max | 166.7 ns (typical) | 166.7 ns | 200.0 ns (fast) | met |
| Model against transistors, centre frequency at code 7 (model) | 3% max | 0.72% (fast) | 0.82% | 1.06% (slow) | met |
| Controller bench failures and unknown outputs after reset (RTL) | 0 max | | 0, 0 | | met |
| Controller setup and hold slack, slow and fast with 5% derate (routed) | 0 ns min | 0.081 ns hold | | 23.74 ns setup | met |
| Controller routing, DRC and antenna violations (routed) | 0 max | | 0 | | met |

The wake-up figure is the worst of four wake-ups in one run: from the DC power-down state, and after
sleeps of 0.1, 2 and 20 us. It runs from the rise of en, through the controller, and is counted in
whole periods of the 30 MHz tone, so it moves in steps of 33 ns. The start-up settling runs from the
end of the supply ramp and includes the controller's reset release 200 ns later. The dynamic range is an estimate from `.noise`, because ngspice has no periodic noise
analysis. The filter is continuous-time, so no clocked noise is left out of it. The rejection at
1 MHz and at DC is measured against the gain at 30 MHz at code 7, as the rejection row is, and DC is
read from the AC analysis at 1 Hz, where every capacitor is open.

Mismatch, with 8 fixed-seed samples in the same CI run:

| Row | Corner | Samples | Limit | Status |
|---|---|---|---|---|
| THD at 200 mVpp | typical | 0.074 to 0.142% | 2% max | met |
| Gain at 30 MHz | typical | +0.19 to +0.57 dB | -1.5 to 1.5 dB | met |
| Centre frequency after trim | typical | 29.81 to 30.20 MHz | 28.8 to 31.2 MHz | met |
| Held level over a 40 us sleep | fast | 12.1 to 31.9 mV | 50 mV max | met |

### Outside the corners

Some crossings were run once outside CI and read beyond the table above. Most of them ran on the
schematic of biquad1, before it was drawn.

| Crossing | Figure | Run | Netlist |
|---|---|---|---|
| ss, 1.08 V, 125 C | held level 85.9 mV against 50 mV, not met (the CMFB runs out of range there) | `signoff sim signoff/baffle_wake.toml powerdown --corner slow --at temp=125`, commit 03cc706 | biquad1 extracted |
| ss, 1.08 V, 125 C | THD 0.209%, wake-up 467 ns | crossing runs on commit ae8ab5d | schematic |
| ff, 1.32 V, -40 C | centre frequency at code 7 36.71 MHz | crossing run on commit ae8ab5d | schematic |
| ff, wcs passives, 1.32 V, 125 C | centre frequency at code 7 25.60 MHz | crossing run on commit ae8ab5d | schematic |
| input common mode at vcm ±30 mV, typical and slow | every figure within the rows once the hold was repaired | crossing runs on commits ae8ab5d and ff73e4b | schematic |

The document "Crossings and mismatch" records every one of these runs with its command.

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
reads 0.015% at 50 mVpp, 0.090% at 200 mVpp and 0.33% at 400 mVpp. It grows 2.2 times from 50 to
100 mVpp and 3.7 times from 200 to 400 mVpp.

![THD against output level](thd_level.png)

The output envelope of a 100 mVpp tone at 30 MHz after en rises, for the first wake-up, which
starts from the DC power-down state (run R5). The envelope is taken over each period of the tone,
and the first 2 to 3 clock periods are the controller's. At slow the output overshoots by about
1.1 dB before it settles.

![Wake envelope](wake_envelope.png)

Each integrating node against the active common mode of its pair, from 1.5 us through a 40 us sleep
at fast (run R6). en falls at 2.0 us and the holds close 82 ns later, after the controller. The
dashed lines are the 50 mV limit. Over the sleep the nodes stay within 13.3 mV, as in CI. Note the
spike at the sleep edge. About 3 ns after the holds close, while the branches are cut, the first
node of biquad2 (m2p, m2n) dips by 70 mV and the other nodes by 36 to 38 mV, and within the next
2 to 6 ns they overshoot by 16 to 28 mV. The powerdown bench judges the held level from 50 ns after
the holds close, so its figure leaves this edge out.

![Held levels over a sleep](held_level.png)

Two-tone intermodulation at 29 and 31 MHz against input level, on the Verilog-A model fitted at
typical (run M1). The input intercept is 12.4 dBV and the output intercept 13.0 dBV per tone. The
fit covers levels up to about -22 dBV per tone, and the model's distortion is about twelve times
below the transistors' THD at 200 mVpp (0.0073% against 0.090%), so the intercept is an upper
bound until the model carries more of the distortion.

![IM3 on the model](model_im3.png)

Differential output noise density at the trimmed code over the passband (run R7). At 30 MHz it is
32.0 nV/rtHz at typical, 27.9 at slow and 37.3 at fast.

![Output noise density](noise_density.png)

The layout of biquad1 with its two capacitor banks, 365 by 842 um, drawn from the kit's PCells
(`make layout-png`). It passes the kit's DRC with no error and matches its schematic in LVS in the
CI runs, and every figure on this page simulates its extraction.

![biquad1 layout](biquad1_layout.png)

## Wake-up against a conventional filter

To show what the holds buy, we woke the same filter as a conventional one would be woken. A patch
applied to a copy of the project cuts the reference current together with en and never closes the
holds, and the wake bench of the copy starts every integrating node and CMFB line from zero. The
bias lines start from zero by themselves, because the reference diode carries no current in
power-down. vcm still comes from its always-on string, so the conventional case is given a head
start there. The copy records one wake-up for 10 us after en rises, and a wake-up that had not
settled by the end of the record would read as "more than" that time. The product's figure is its
first wake-up, which also starts from the DC power-down state.

| Corner | baffle-wake | Conventional | Ratio |
|---|---|---|---|
| typical | 166.7 ns | 600 ns | 3.6 |
| slow | 233.3 ns | 900 ns | 3.9 |
| fast | 166.7 ns | 400 ns | 2.4 |
| ss, 1.08 V, 125 C | 466.7 ns | 800 ns | 1.7 |

Both columns run from the rise of en through the controller, so each includes its 2 to 3 clock
periods. The conventional filter puts out almost nothing for the first few hundred nanoseconds while
its bias lines and CMFB loops come up, and then settles within a few periods. It meets the 1 us row
at these three corners too, with 100 ns to spare at slow. The holds buy a factor of 2.4 to 3.9
there. The product also wakes within 267 ns after sleeps of 0.1, 2 and 20 us at the three corners
(run R5), while the conventional copy was woken only from its DC power-down state.

At ss, 1.08 V and 125 C, the slowest wake-up crossing in CI, the holds buy only a factor of 1.7
(runs R8 and C1), and the product's wake after its 20 us sleep takes 566.7 ns. This is the crossing
where the CMFB runs out of range and the held level misses its row (see "Outside the corners"). The
plot below leaves this crossing out.

![Held against conventional wake](wake_conventional.png)

`make conventional-wake` runs the product's and the copy's wake benches at the three corners and at
ss, 1.08 V and 125 C (runs R5, R8 and C1), prints the table above from `benches/wake_compare.py`,
and plots both envelopes at the three corners. The patch is
`benches/conventional/conventional_wake.patch`.

## Runs

| Run | Command | Cells and benches of commit | CPU time |
|---|---|---|---|
| CI | `signoff run signoff/baffle_wake.toml` in `.ci/run`, on a clean clone | 03cc706 | |
| CI2 | the same, with the model, the controller and its flow | 271f86f | |
| CI3 | the same, with the controller in the wake, power-down and start-up benches | 7c34673 | |
| M1 | `make model-im3` (the model bench at typical for the cards, then the model alone) | 37ede41 | |
| R1, R2 | `make doc/response_corners.png`, which runs `signoff sim benches/datasheet/datasheet.toml response --corner typical,slow,fast -j 1` | 9d2c7f6 | 10 s |
| R3 | `make doc/response_codes.png` (`... response --corner typical --at code=0,7,15 -j 1`) | 9d2c7f6 | 12 s |
| R4 | `make doc/thd_level.png` (`... thd --corner typical --at level=0.05,0.1,0.2,0.3,0.4 -j 1`) | 661d879 | 247 s |
| R5 | `make doc/wake_envelope.png` (`... wake --corner C -j 1` for each corner) | 7c34673 | |
| R6 | `make doc/held_level.png` (`... powerdown --corner fast -j 1`, the filter's deck alone) | 7c34673 | |
| R7 | `make doc/noise_density.png` (`... noise --corner C -j 1` for each corner) | 9d2c7f6 | 15, 12 and 13 s |
| R8 | `make build/datasheet/wake_slow_hot.log` (`... wake --corner slow --at temp=125 -j 1`) | 7c34673 | |
| C1 | `make conventional-wake`, the patched copy's `... wake --corner C -j 1` for each corner, and with `--corner slow --at temp=125` | 7c34673 | |

Every run simulates biquad1 extracted and every other block on its schematic, C1 with the patch
applied, and R5, R6, R8 and C1 with the controller in d_cosim. R5, R6, R8 and C1 ran together with
`make -j 9`, so their CPU times are not given. The cells, layout and design code of the older
commits are those of 03cc706. Where a run repeats a CI figure it reads the same value. R1 gives
0.456 dB of gain at typical, R4 0.0898% of THD at 200 mVpp, R5 166.7, 266.7 and 200 ns of wake-up,
R8 566.7 ns, R6 3.03 uA of vdd current and 13.3 mV, and R7 53.1, 54.2 and 51.9 dB of dynamic range.
