# Crossings and mismatch

The locked corners pair slow transistors with a low supply, -40 C and wcs passives, and fast transistors with a high supply, 125 C and bcs passives. The supply and temperature ranges (1.08 to 1.32 V, -40 to 125 C) and the passive corners also allow other pairings, and users may drive the input common mode up to 30 mV from `vcm`. We ran each block's shortest bench once at these crossings, outside CI, on the schematic with estimated wire loads, because biquad1 was not drawn yet at the commits named below.

| Block | Bench |
|---|---|
| gm cells, capacitor banks | trim, thd |
| cmfb | cmfb |
| hold, bias | powerdown |
| drivers, buffer | wake, thd |

## Crossings

Every run below used the cells and benches of commit ae8ab5d, with one ngspice thread (`-j 1`) and `--samples 0`. Each command starts with `signoff sim` and ends with `--samples 0 -j 1 --out /tmp/rules/NAME`, and where a row lists several benches they ran in one command. The passive crossings use `doc/crossings/crossings.toml`, which includes the filter's configuration and adds the corners `slow_bcs` (ss, 1.08 V, -40 C, bcs resistors, capacitors and HBTs) and `fast_wcs` (ff, 1.32 V, 125 C, wcs). It lives outside `signoff/`, so CI does not run it. The run decks were read to check the process, `.temp`, `.param vdd`, the `res_*` and `cap_*` libraries and, for the common-mode runs, that `cm_offset` is set after the fixture's default. In the kit's corner libraries bcs sets the rhigh sheet resistance to 1020 ohm against 1360 at typical and 1700 at wcs, and the MIM capacitance to 0.9 of typical against 1.1 at wcs, and rppd follows the same corner.

| Crossing | Command |
|---|---|
| ss, 1.08 V, 125 C | `signoff/baffle_wake.toml trim thd cmfb powerdown wake --corner slow --at temp=125` |
| ff, 1.08 V, 125 C | `signoff/baffle_wake.toml trim thd cmfb powerdown wake --corner fast --at vdd=1.08` |
| ff, 1.32 V, -40 C | `signoff/baffle_wake.toml trim thd cmfb powerdown wake --corner fast --at temp=-40` |
| ss, bcs, 1.08 V, -40 C | `doc/crossings/crossings.toml trim thd cmfb powerdown wake --corner slow_bcs` |
| ff, wcs, 1.32 V, 125 C | `doc/crossings/crossings.toml trim thd powerdown cmfb wake --corner fast_wcs` (one bench a command) |
| tt, 1.2 V, 27 C, vcm + 30 mV | `signoff/baffle_wake.toml BENCH --corner typical --at temp=27 --at cm_offset=0.03` (one bench a command) |
| tt, 1.2 V, 27 C, vcm - 30 mV | the same with `cm_offset=-0.03` |
| ss, 1.08 V, -40 C, vcm + 30 mV | `signoff/baffle_wake.toml BENCH --corner slow --at temp=-40 --at cm_offset=0.03` (one bench a command) |
| ss, 1.08 V, -40 C, vcm - 30 mV | the same with `cm_offset=-0.03` |

The digital supply `dvdd` stays at the corner's value in the low-supply run, because no bench uses it and signoff refuses a parameter that no deck reads.

### Results

The code is the one that the trim search chose. The phase margin is the worst of the four loops at codes 0 and 15. The hold errors are those of the powerdown bench (capacitor nodes against the active common mode, and CMFB gate lines against the replica). Figures that miss a row are in bold.

| Crossing | fc after trim (code) | fc at code 7 | Gain at 30 MHz | THD | CMFB phase margin | Power-down current | Hold error | CMFB hold error | Wake |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 125 C | 30.17 MHz (2) | 25.78 MHz | -1.08 dB | 0.209% | 59.1 deg | 1.10 uA | **87.6 mV** | 101.6 mV | 467 ns |
| ff, 1.08 V, 125 C | 29.93 MHz (7) | 29.93 MHz | **-1.91 dB** | 0.091% | **no operating point** | 2.33 uA | 19.8 mV | 21.1 mV | 100 ns |
| ff, 1.32 V, -40 C | 29.98 MHz (15) | 36.71 MHz | +0.48 dB | 0.129% | 58.4 deg | 0.74 uA | 31.1 mV | 13.9 mV | 300 ns |
| ss, bcs, 1.08 V, -40 C | 30.12 MHz (10) | 32.67 MHz | +0.52 dB | 0.159% | 65.0 deg | 0.52 uA | **54.5 mV** | 2.4 mV | 133 ns |
| ff, wcs, 1.32 V, 125 C | 29.92 MHz (2) | 25.60 MHz | -1.47 dB | 0.059% | 62.2 deg | 2.24 uA | 23.7 mV | 11.8 mV | 67 ns |
| tt, vcm + 30 mV | 30.08 MHz (7) | 30.08 MHz | -0.23 dB | 0.073% | 61.8 deg | 0.76 uA | 19.2 mV | 6.8 mV | 67 ns |
| tt, vcm - 30 mV | 30.05 MHz (7) | 30.05 MHz | -0.33 dB | 0.072% | 61.8 deg | 0.77 uA | 16.6 mV | 8.3 mV | 67 ns |
| ss, -40 C, vcm + 30 mV | 30.01 MHz (4) | 27.38 MHz | +0.39 dB | 0.165% | 66.1 deg | 0.40 uA | 43.7 mV | 10.7 mV | 67 ns |
| ss, -40 C, vcm - 30 mV | 29.99 MHz (4) | 27.37 MHz | +0.28 dB | 0.162% | 66.2 deg | **no operating point** | | | 67 ns |

The passive crossing at slow also ran trim and thd at 125 C, because the own rows at slow and 125 C carry their temperature into any corner. It gave 29.89 MHz with code 8, -0.97 dB and 0.195%.

### What failed and what we kept

- At ss, 1.08 V and 125 C the held level misses by 37.6 mV. The hold itself sits at 0.710 V, close to vcm (0.70 V), but the active common mode of biquad1's first node is 0.623 V and the CMFB gate lines are at 0.540 V against the replica's 0.642 V, so the CMFB runs out of range in the whole filter. The operating point came from ngspice's transient fallback, so we reran a copy of the run's deck with a 10 us supply-ramped fallback (`optran 1 1 1 0.5n 10u 1u`, as in the thd bench). It read the same levels (0.622 V from 100 ns on, vcm 0.700 V, 87.7 mV) in 121 s. The wake-up there is the longest we saw (467 ns). Listed in `signoff/pending` as `crossing_hold_error_slow_hot`, and the wake-up is kept as the own row `wake_slow_hot`. The repair below did not mend it.
- At ff, 1.08 V and 125 C the gain at 30 MHz is -1.91 dB with code 7, outside the ±1.5 dB row. It was listed in `signoff/pending` until the gain calibration below brought it within the row.
- At ff, 1.08 V and 125 C the cmfb bench finds no operating point. Gmin and source stepping fail with a singular matrix at the hold divider nodes (xho.div5, xho.div28), and the transient fallback stops with "timestep too small". The run was stopped after 11 minutes, with its log still filling with warnings from the resistor model. The other benches converged at this crossing, trim and thd through the transient fallback. The thd run, whose fallback ramps the supply, confirms the low gain: 197 mVpp out for 249 mVpp in, or -2.0 dB. After the hold repair the bench converges there (see below).
- At ss with bcs passives the held level misses by 4.5 mV (held 0.749 V against 0.695 V active). After the hold repair it is within the row (see below).
- At ff, 1.32 V and -40 C everything passes, but the trim needs its last code (15) and fc at code 7 is 36.7 MHz, at the edge of the trim's reach. It is kept as the own row `fc_trimmed_fast_cold`.
- At ff with wcs passives the gain is -1.47 dB, within 0.04 dB of the row. No row can hold a passive corner through `at`, so this case is recorded here only.
- At ss, 1.08 V and -40 C with the input common mode 30 mV below vcm, the powerdown bench finds no operating point (gmin and source stepping fail, and the transient fallback stops with "timestep too small"), so neither the power-down current nor the held level has a figure there. The same bench converges 30 mV above vcm, and after the hold repair also 30 mV below (see below).
- Otherwise the two offsets differ by at most 0.10 dB, 0.03 MHz and 2.7 mV at typical, and by 0.11 dB, 0.02 MHz and 0.003% at slow, and every figure passes.

### After the hold and drivers repairs

The hold follower's sink, the drivers' sleep edges and the powerdown bench (now the worst held level over a 40 us sleep) changed in commit ff73e4b, after the runs above. We reran there the cases that had failed or that an own row now judges, with the same commands.

| Crossing | Bench | Result on ff73e4b |
|---|---|---|
| ss, 1.08 V, 125 C | powerdown | hold error **288.6 mV** (nodes kicked down to 0.389 V during the sleep, 84.0 mV in the DC power-down state), CMFB hold error 204.6 mV, 1.81 uA, active common mode of biquad1's first node still 0.623 V (125 s) |
| ss, 1.08 V, 125 C | wake | 467 ns, unchanged (526 s) |
| ff, 1.08 V, 125 C | wake | 100 ns, unchanged (495 s) |
| ff, 1.32 V, -40 C | wake | 300 ns, unchanged (498 s) |
| ss, bcs, 1.08 V, -40 C | wake | 133 ns, unchanged (499 s) |
| ss, bcs, 1.08 V, -40 C | powerdown | hold error 33.3 mV, now within the row, CMFB hold error 57.8 mV, 0.95 uA (104 s) |
| ss, 1.08 V, -40 C, vcm - 30 mV | powerdown | converges now: hold error 22.0 mV, CMFB hold error 60.2 mV, 0.85 uA (128 s) |
| ss, 1.08 V, -40 C, vcm + 30 mV | powerdown | hold error 25.3 mV, CMFB hold error 57.6 mV, 0.85 uA |
| ff, 1.08 V, 125 C | powerdown | hold error **105.9 mV** (nodes kicked down to 0.59 V during the sleep against 0.698 V active, 11.7 mV in the DC power-down state), CMFB hold error 58.4 mV, 2.73 uA |
| ff, 1.32 V, -40 C | powerdown | hold error 32.2 mV, CMFB hold error 42.9 mV, 1.22 uA |
| ff, wcs, 1.32 V, 125 C | powerdown | hold error 22.2 mV, CMFB hold error 76.7 mV, 2.79 uA |
| tt, vcm + 30 mV | powerdown | hold error 9.4 mV, CMFB hold error 33.0 mV, 1.38 uA |
| tt, vcm - 30 mV | powerdown | hold error 6.9 mV, CMFB hold error 36.0 mV, 1.38 uA |
| ff, 1.08 V, 125 C | cmfb | converges now (8 of its 16 operating points through the transient fallback): 65.3 deg (161 s) |
| ff, 1.08 V, 125 C | trim | gain **-1.91 dB** with code 7, unchanged, band edges 20.30 and 44.14 MHz |
| ff, 1.08 V, -40 C | trim | **no operating point** (the transient fallback stops with "timestep too small"). This case ran because the own row at -40 C carried its temperature into the command. |
| ff, 1.32 V, -40 C | trim | 29.98 MHz with code 15, band edges 20.40 and 44.04 MHz (22 s) |

The powerdown bench was rerun at every crossing, because it now measures the whole sleep. Two cases miss the 50 mV row and are listed in `signoff/pending`: ss, 1.08 V, 125 C (`crossing_hold_error_slow_hot`) and ff, 1.08 V, 125 C (`crossing_hold_error_fast_low_supply`), both through a kick on the integrating nodes during the sleep. The gain at ff, 1.08 V, 125 C missed still, and the trim case at ff, 1.08 V, -40 C is listed as `crossing_trim_fast_low_supply_cold`. The cmfb case at ff, 1.08 V and 125 C is kept as the own row `cmfb_fast_low_supply`, because its operating point is fragile there. The CMFB gate lines move 33 to 205 mV from their active level during the sleep at these crossings, which no row bounds.

### After the gain calibration

Commit b49ced8 brought the input cells' new calibration (gm_in 1.721 mS, about 0.5 dB more gain). We reran the trim bench at the crossings there with the same commands.

| Crossing | fc after trim (code) | Gain at 30 MHz | Core and buffer gain | CPU time |
|---|---|---|---|---|
| ff, 1.08 V, 125 C | 29.93 MHz (7) | -1.49 dB | +0.09 dB, -1.58 dB | 13 s |
| ff, 1.32 V, -40 C | 29.97 MHz (15) | +0.95 dB | +2.16 dB, -1.21 dB | 27 s |
| ss, bcs, 1.08 V, -40 C | 30.11 MHz (10) | +1.00 dB | +2.41 dB, -1.41 dB | 90 s |
| ff, wcs, 1.32 V, 125 C | 29.91 MHz (2) | -1.02 dB | +0.42 dB, -1.44 dB | 15 s |
| ss, 1.08 V, 125 C | 30.16 MHz (2) | -0.62 dB | +1.11 dB, -1.73 dB | 226 s for two equal runs (the new own row at 1.08 V carried its supply into the command) |

The gain at ff, 1.08 V and 125 C now meets the row by 0.01 dB, so it is kept as the own row `gain_fast_low_supply` and is off the pending list. On the same commit the own rows `cmfb_fast_low_supply` (65.3 deg, 35 s) and `wake_slow_hot` (467 ns, 431 s) were run once more and pass.

### After the mirror-image sleep edges

Commit 26ef11f gave the drivers resistor-limited sleep edges on `run` and `run_b`, so that the footers and headers cut together (see the note on the hold kick). We reran the powerdown bench at the crossings there, on the schematic, with `--samples 0 -j 1` added to the commands above.

| Crossing | Hold error | CMFB hold error | Power-down current |
|---|---|---|---|
| ff, 1.08 V, 125 C | 17.6 mV, within the row (110.1 mV just before) | 39.7 mV | 2.71 uA |
| ff, 1.32 V, -40 C | 13.7 mV | 50.6 mV | 1.28 uA |
| ff, 1.08 V, -40 C (`--corner fast --at vdd=1.08 --at temp=-40`) | 3.3 mV | 30.8 mV | 1.15 uA |
| ss, 1.08 V, 125 C | **102.3 mV** | 241.9 mV | 1.80 uA |

The case at ff, 1.08 V, 125 C is off the pending list. At ss, 1.08 V, 125 C the kick no longer decides the figure. The nodes span 0.583 to 0.723 V during the sleep, and the miss comes from the active side, where biquad1's first node sits at 0.620 V against vcm 0.70 V because the CMFB runs out of range (86.1 mV in the DC power-down state). It stays listed as `crossing_hold_error_slow_hot`.

### Own rows kept

Four passing cases are kept as own rows in `signoff/baffle_wake.toml`, so CI runs them at every landing. Each was run once more on its own to time it, on the cells and benches of commit ae8ab5d and one thread (`signoff sim signoff/baffle_wake.toml trim --corner fast --at temp=-40 --samples 0 -j 1`, and `wake --corner slow --at temp=125`).

| Row | Case | Figure | CPU time |
|---|---|---|---|
| fc_trimmed_fast_cold | ff, 1.32 V, -40 C, trim bench | 29.98 MHz with code 15 | 23 s |
| wake_slow_hot | ss, 1.08 V, 125 C, wake bench | 467 ns (also on ff73e4b) | 428 s (526 s on ff73e4b) |
| cmfb_fast_low_supply | ff, 1.08 V, 125 C, cmfb bench | 65.3 deg on ff73e4b | 161 s |
| gain_fast_low_supply | ff, 1.08 V, 125 C, trim bench | -1.49 dB on b49ced8 | 13 s |

## Mismatch

Three own rows in `signoff/baffle_wake.toml` take 8 fixed-seed samples where matching decides a figure. They were run once with `--samples 8` on the cells and benches of commit ae8ab5d, with the rows as committed in 3ed2afe, and all pass. CPU time is for the nominal run and its 8 samples together, on one thread.

| Row | Corner | Command | Figures of 8 samples | Worst | CPU time |
|---|---|---|---|---|---|
| hold_error_mismatch | fast | `signoff sim signoff/baffle_wake.toml powerdown --corner fast --samples 8 -j 1` | 29.0 to 46.9 mV (sigma 6.0 mV) | 46.9 mV (limit 50) | 140 s (872 s on ff73e4b, 913 s on b49ced8) |
| gain_mismatch | typical | `signoff sim signoff/baffle_wake.toml trim --corner typical --at temp=27 --samples 8 -j 1` | -0.43 to -0.19 dB | -0.43 dB | 168 s, shared with the next row |
| fc_trimmed_mismatch | typical | the same run | 29.87 to 30.42 MHz (sigma 0.19 MHz), codes 6 and 7 | 30.42 MHz | (above) |

The worst held level leaves only 3.1 mV of margin. After the hold repair (commit ff73e4b) the powerdown bench judges the whole 40 us sleep, and the same command gave 24.9 to 46.6 mV (sigma 9.3 mV), worst 46.6 mV in sample 1, in 872 s of CPU time for the nominal run and 8 samples. The CMFB gate lines of the same samples sit 84.7 to 94.0 mV from their active level during the sleep, which no row bounds.

On b49ced8 (the gain calibration) the same command gave 26.0 to 47.8 mV, worst 47.8 mV in sample 1, in 913 s, so the row still passes with 2.2 mV to spare.

With the mirror-image sleep edges of the drivers (commit 26ef11f) the same command, with `--schematic`, gave 19.0 to 37.8 mV (sigma 6.5 mV), worst in sample 5, so the row passes with 12.2 mV to spare.

On b49ced8 the same trim command found no operating point in a step of the code search for samples 5 and 8 (the transient fallback stops with "timestep too small"), so `gain_mismatch` and `fc_trimmed_mismatch` have no figure for them and are listed in `signoff/pending`. The other six samples gave 0.13 to 0.39 dB and 29.66 to 30.29 MHz, and the command took 565 s of CPU time.

The wake bench has no sample rows, but `signoff sim signoff/baffle_wake.toml wake --corner typical --samples 8 -j 1` still runs its 8 samples with the kit's mismatch libraries and seeds 1 to 8, beside the nominal run. No row judges them, so signoff only prints them. On the cells of commit ae8ab5d every sample woke in 66.7 ns, the same as the nominal run, in 4064 s of CPU time for all nine runs (about 7.5 minutes each). The wake figure steps in periods of the 30 MHz tone, so a spread below 33 ns would not show. At that cost we did not add a wake mismatch row to CI.

### With the drawn biquad1 and the vcm_hold tie

Every run above used the schematic of biquad1. Since then biquad1 is drawn and the filter's
configuration simulates its extraction, the hold cell ties vcm_hold to vcm in active mode, and
the input cells are calibrated on the extracted filter (gm_in 1.809). The crossings were not all
run again on that design. What was run, with biquad1 extracted and every other block on its
schematic:

| Crossing | Bench | Command (`signoff sim signoff/baffle_wake.toml ... --samples 0 -j 1`) | Commit | Result |
|---|---|---|---|---|
| ff, 1.08 V, -40 C | trim | `trim --corner fast --at temp=-40 --at vdd=1.08` | d9be738 (gm_in 1.769) | finds its operating point now: 29.74 MHz with code 13, +0.54 dB, band edges 20.18 and 43.82 MHz; off the pending list |
| ss, 1.08 V, 125 C | powerdown | `powerdown --corner slow --at temp=125` | 03cc706 | hold error **85.9 mV** (85.5 mV in the DC power-down state), CMFB hold error 254.8 mV, 1.79 uA; still `crossing_hold_error_slow_hot` |
| ss, 1.08 V, 125 C | trim, thd | `trim --corner slow --at temp=125`, `thd --corner slow --at temp=125` | d9be738 (gm_in 1.769) | 29.80 MHz with code 2, -0.72 dB, THD 0.2015%, no transient fallback |

The own rows run in CI at every landing. In the signoff run in .ci/run on commit 03cc706 they read
(biquad1 extracted, the rest schematic): `thd_slow_hot` 0.200%, `gain_slow_hot` -0.37 dB,
`wake_slow_hot` 400 ns, `fc_trimmed_fast_cold` 29.77 MHz (code 15), `gain_fast_low_supply`
-1.36 dB, `cmfb_fast_low_supply` 64.3 deg, `hold_error_slow` 19.9 mV, and over 8 mismatch samples
`hold_error_mismatch` 12.2 to 32.4 mV (fast), `gain_mismatch` +0.19 to +0.57 dB and
`fc_trimmed_mismatch` 29.81 to 30.20 MHz (typical). No run.log of that signoff run holds a
transient fallback.

The passive crossings, the input common-mode offsets and the wake and cmfb benches at the other
crossings were not run again on the drawn biquad1; their figures above are from the schematic at
the commits named.

### With the CMFB reference at the cells' densities

The CMFB's reference pair and footers now run at the cells' densities, the slow-path hold
switches are long and the run_b sleep resistor is 3.0 um (see the design notes on the CMFB's range
and on the sleep-edge dip). The held-level figures now start as the holds close. Runs on commit
fa28cb9, biquad1 extracted, every other block on its schematic, each
`signoff sim signoff/baffle_wake.toml BENCH --samples 0 -j 1` unless named:

| Bench and command | Result |
|---|---|
| `trim` | cm_error_mv 0.94 (typical), 2.61 (slow), 4.00 (fast), 4.26 (ss, 1.08 V, 125 C), 1.58 (ff, 1.32 V, -40 C), 2.30 (ff, 1.08 V, 125 C); fc 29.56 to 30.25 MHz; gain -1.41 dB at ff, 1.08 V, 125 C (code 6), -0.93 dB at ss, 1.08 V, 125 C (code 1); every band edge met |
| `cmfb` | worst loop 61.4 (typical), 65.6 (slow), 57.0 (fast), 60.3 degrees (ff, 1.08 V, 125 C) |
| `thd --corner slow --at temp=125`, `thd --corner fast` | 0.132% and 0.073% |
| `wake --corner slow --at temp=125` | 300.0, 200.0, 333.3 and 333.3 ns for the four wakes, no collapse after the first settling |
| `wake --corner typical` | 166.7, 166.7, 166.7 and 200.0 ns; 166.7 ns at typical, 125 C |
| `powerdown` | hold_error_mv **68.7** (fast), 25.9 (slow), 47.9 mV (ss, 1.08 V, 125 C); from 50 ns 7.0, 19.0 and 33.2 mV; idd_ua 4.50 at fast |
| `powerdown --corner typical` | hold_error_mv 38.9 mV (44.2 mV at typical, 125 C), from 50 ns 8.2 mV |
| `powerdown --corner fast --samples 8` | hold_error_mv 67.0 to 71.9 mV, from 50 ns 3.3 to 26.9 mV, idd_ua 4.49 to 4.53 |
| `signoff run signoff/biquad1.toml` | DRC, LVS and extraction pass; SIGNOFF OPEN on biquad1_band only |

No run.log of these holds a transient fallback.
