# baffle-wake

baffle-wake is a duty-cycled, fourth-order, fully differential Gm-C band-pass IF filter on IHP
SG13G2. It is centred at 30 MHz with a 20 to 45 MHz Butterworth passband, for the receiver of a
sensor-node chip that powers it up for each packet. In power-down it holds every integrating node,
CMFB node and bias gate at its operating level, so a wake-up starts from the operating point and
settles in a bounded time. A 4-bit trim scales every filter capacitor from 0.8 to 1.25 of nominal.

## Block diagram

```
 inp,inn ──► biquad1 ──────────► biquad2 ───────────► buffer ──► outp,outn (2 pF each)
 (50 ohm)    gm_in, gm_damp1,     gm_in, gm_damp2,      source followers
             gm_cell x2           gm_cell x2, gm_half
             cmfb x2, capbank x2  cmfb x2, capbank x2
                 ▲       ▲            ▲       ▲           ▲
 iref ───► bias ─┴── vbn lines (no current from vdd) ─────┘
 en ─────► drivers ── run, run_b, hold, hold_b
 trim[3:0] ─────────── capacitor bank switches
 hold ────────────── vcm (CMFB reference), vcm_hold, vcmfb_hold
```

## Results

The figures below come from the `signoff run signoff/baffle_wake.toml` inside `.ci/run`, on a
clean clone on 2026-12-24, on the schematic (no block is drawn yet) with estimated wire loads. The
mismatch samples at slow come from `signoff sim signoff/baffle_wake.toml thd --corner slow` on the
same day; CI runs its mismatch samples at typical only. Corners: typical is tt, 1.2 V, 27 C; slow
is ss, 1.08 V, -40 C with wcs resistors and capacitors; fast is ff, 1.32 V, 125 C with bcs
resistors and capacitors.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Rejection at 6 and 150 MHz, code 7 | 20 dB min | 27.7 dB | 27.1 dB | 26.1 dB | met |
| Centre frequency after trim | 28.8 to 31.2 MHz | 30.06 MHz (code 7) | 30.00 MHz (code 4) | 29.67 MHz (code 8) | met |
| Centre frequency at code 7 | printed | 30.06 MHz | 27.38 MHz | 30.50 MHz | printed |
| Gain at 30 MHz, trimmed code | -1.5 to 1.5 dB | -0.27 dB | +0.35 dB | -1.31 dB | met |
| THD at 200 mVpp, 30 MHz | 2% max | 0.072% | 0.163% | 0.057% | met |
| THD, 8 mismatch samples | 2% max | 0.074 to 0.107% | 0.150 to 0.226% | | met |
| Wake-up to 1 dB of final envelope | 1000 ns max | 67 ns | 67 ns | 100 ns | met |
| CMFB phase margin, worst of 4 loops and codes 0, 15 | 45 deg min | 61.8 deg | 66.1 deg | 60.5 deg | met |
| Active power | 16 mW max | 6.05 mW | | | met |
| Power-down current, reference excluded | 5 uA max | | | 2.43 uA | met |
| Held level against active common mode | 50 mV max | | | 28.7 mV | met |
| Dynamic range, 20 to 45 MHz (stretch) | 50 dB min | 53.2 dB | 54.3 dB | 51.9 dB | met |
| Model against transistors, centre frequency | 3% max | | | | not built |
| Controller bench, reset test, flow | | | | | not built |

The wake figure is the worst of four wake-ups in one run: from the power-down operating point,
and after sleeps of 0.1, 2 and 20 us. The dynamic range is an estimate from `.noise`, as ngspice
has no periodic noise analysis; the filter is continuous-time, so no clocked noise is missing
from it.

Rows that the project adds for crossings that the corners above miss, from the same CI run:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Gain at 30 MHz, ss, 1.08 V, 125 C | -1.5 to 1.5 dB | -1.08 dB (code 2) | met |
| THD at 200 mVpp, ss, 1.08 V, 125 C | 2% max | 0.209% | met |
| Held level, slow | 50 mV max | 43.3 mV | met |

Everything not met or not built yet is listed in `signoff/pending`, which CI prints.

![Response at typical](doc/response_typical.png)

The plot comes from `make response` (the function bench at typical, code 7, on the schematic).

## Commands

The main job, the filter's response at typical and its plot in `doc/response_typical.png`:

    make response

The tests (design code and measurement scripts):

    make test

`.ci/run` builds the generated cells from source, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. A single bench at one corner runs with
`make sim BENCH=thd CORNER=slow`.

## Tools

The project needs `signoff`, which judges what the project builds against the specification, and
ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. Python 3 with pytest runs the tests, and matplotlib draws the plot.

## Use

The chip must supply a reference current into `iref` that is proportional to absolute
temperature, 20 uA at 27 C. With a constant current the transconductors' Gm would drift by about
-19% at 125 C and +21% at -40 C, more than the trim can take out. The reference stays on in
power-down. The input is DC-coupled, and its common mode must equal the `vcm` pin within 30 mV.
`vcm` comes from a divider of several megohms and must not be loaded.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode at vcm |
| outp, outn | out | differential output, 2 pF per side |
| en | in | high for active, low for power-down |
| trim0 to trim3 | in | capacitor trim code, 0 gives 0.8 C and 15 gives 1.25 C |
| iref | in | PTAT reference current, 20 uA at 27 C |
| vcm | out | common-mode reference for the driving stage |
| vdd, vss | supply | 1.08 to 1.32 V |

## Design

Each biquad is a loop of two integrators. The first node carries the input cell, a damping cell
and the feedback cell, and the second carries the forward cell. The capacitors follow from the
band-pass Butterworth pole pairs (Bozomitu and Cehan, "A VLSI implementation of a new low voltage
4th order differential Gm-C band-pass filters for different approximation in CMOS technology",
Section II). `design/filter_design.py` computes them, carries the node losses into the damping
cells, sizes the input cells for 0 dB at 30 MHz, and takes a calibration from the whole filter's
trim run at typical (`design/calibration.json`). The generated cells (`gm_in`, `gm_half`,
`gm_damp1`, `gm_damp2` and the four capacitor banks) come from `cells/gen_gm.py` and
`cells/gen_capbank.py`. Every other cell is hand-written SPICE.

The transconductor is an NMOS pair with split tails and triode degeneration gated by the inputs.
In power-down, thick-oxide footers and headers in series with the current sources cut every
branch, while the bias lines stay at their level because they are gate lines of the reference
diode. The CMFB gate lines are held at the level of a replica load, and every capacitor node at the
output of a follower on vcm. On wake the footers and headers close first and the holds open 2 to
3 ns later. On sleep the holds close about 4 ns before the footers open. These times come from
the drivers testbench with 4 pF loads (schematic, run outside CI).

Further reading: `doc/design_review.rst` (the review of the plan and the tests that cover each
finding) and `doc/notes/` (design failures met, with cause and fix).

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, and the two generators |
| benches/ | ngspice testbenches, their shared fixture and code search, and the Python post steps |
| design/ | design values and their inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/cases/ | tests of the design code and measurement scripts |
| tests/faults/ | planted faults, each a patch applied to a copy |
| doc/ | design review, notes and plots |
