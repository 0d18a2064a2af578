# Verilog-A model

The model is the filter built again from four Verilog-A blocks under `model/`, which OpenVAF
compiles for ngspice (`make model`, into `build/model/*.osdi`). `model/bpf_model.spice` wires them
into `biquad1_model`, `biquad2_model` and `bpf_model`, in the same topology as the transistor
cells, and `bpf_model` has the ports of `bpf`, so the benches' fixture takes it unchanged. Every
parameter is fitted at each corner from block simulations on transistors, in the model bench.

| Block | Equations |
|---|---|
| `bw_gm` | i = act (1 + kline vline) Gm (v + c3 v^3 + x21 v^2 vo + x12 v vo^2) + d/dt[act (1 + kline vline) Gm (tz v + t3 v^3 + q21 v^2 vo + q12 v vo^2)], with vo the cell's own differential output, split between the two outputs; go per side to vcm; co, ci to ground; cf from each input to the opposite output; go3 v^3 + d/dt(qo3 v^3) on each output and gi3 v^3 + d/dt(qi3 v^3) on each input, with v taken from vcm and the current returned to ground |
| `bw_node` | per side C = c0 + d0 b0 + d1 b1 + d2 b2 + d3 b3 and G = g0 + e0 b0 + ... from the trim bits b; g3 v^3 + d/dt(q3 v^3) per side; hold switch of gh to the held level while `hold` is up |
| `bw_buffer` | each output follows its input less the level shift, with differential gain a0 through gout per side |
| `bw_wake` | trun dr/dt = en - r with trun = tdelay/ln 2; footers f = tanh step of r at one half, 10 to 90% in trise; tbias dl/dt = 1 - l - kick tbias df/dt; act = f l, hold = 1 - f; supply current ioff + (ion - ioff) f; vcm = 0.648 vdd through 18 kohm |

`act` is the share of Gm that the cells have after a wake. It scales Gm and go of every cell and
the buffer's output, so in power-down the nodes are left to the hold switches. The wake states
are plain differential equations, because OpenVAF compiles `transition`, `absdelay` and the
event functions but gives wrong results with them.

`bpf_model` also carries the tails' bias line `vbn` as a node of its own (cline and 1/gline to
ground), because the drawn biquad1 couples its outp and x2p nets to that line and not their
partners. The ripple that the signal puts on the line moves every cell's Gm by kline per volt,
and the product of that ripple with the signal is the filter's differential HD2. The cubic terms
give its HD3. The cross terms in v^2 vo and v vo^2 give the change of a cell's curvature with its
own output swing, which sets most of the filter's two-tone IM3 in the band.

## Fit

The model bench (`[[bench]] model`, `benches/model_bench.py`) runs its decks on the corner's
netlist, fits the cards and runs the model against the whole transistor filter.

| Deck | What it measures | Card parameters |
|---|---|---|
| blocks | each transconductor with its outputs on sources at vcm and its load gates set by a secant search for zero common-mode current: complex Gm, input, output and reverse admittance at 30 MHz, and Gm with its bias line 1 mV up; each bank at all 16 codes at 30 MHz; the CMFB sense load; the buffer into 2 pF at 1 and 30 MHz; then two 30 MHz tone runs, the cells' inputs and the banks (code 7) at their swings in the filter, then the cells' outputs | gm, tz, go, co, ci, cf, kline; c0, d0..d3, g0, e0..e3; a0, gout, shift, ci; c3, t3, gi3, qi3 and the banks' g3, q3 from the third harmonic of the first tone run; go3, qo3 from the second |
| wake | bias, drivers, hold, buffer and the four node pairs with their CMFB and banks, the paths between nodes open, 10 mV on every cell, from the power-down operating point | tdelay, trise, kick, tbias |
| transistors | the whole filter at code 7, AC from 8 to 110 MHz, its active supply current, every node pair's phasor at 29 and 31 MHz, the output per current into each node pair at 27 and 33 MHz, and the impedance of the bias line vbn at 30 MHz | ion, cline, gline |
| powerdown | the whole filter's operating point with en low | ioff |
| uses | every transconductor at its use in the filter, inputs and outputs driven with the whole filter's node phasors at 29 and 31 MHz (from the transistors deck, for -22 dBV out per tone), on transistors with every node pair's CMFB loop, bank and wiring, and as the model without cross terms, 1.5 us | x21, q21, x12, q12 from the products at 27 and 33 MHz |
| transistors_tone, model_tone | the whole filter and the model at code 7, each driven for 200 mVpp at the output from its own gain at 30 MHz, 700 ns, THD from the last ten periods as in the thd bench | none |
| transistors_two_tone, model_two_tone | the datasheet's im3 deck on the whole filter and on the model at code 7, tones at 29 and 31 MHz for -22 dBV out per tone from each one's own gain, 1 us to settle and a 1 us record; the transistors at typical only | none |

The swings of the tone runs are those of the filter at 200 mVpp out at typical, code 7, which the
thd bench prints: 220 to 292 mVpp at the cells' inputs and 220 to 292 mVpp on the nodes. Each
cell is driven at its largest use (gm_cell at 292 mVpp, as the feedback cell of biquad1). The
cubic terms come from the third harmonic's phasor against the cube of the drive, so a term in
phase gives c3 (or g3) and one in quadrature gives t3 (or q3). At 30 MHz the cells' third
harmonic is mostly in quadrature (a charge), which a DC sweep does not see. The node
capacitance adds the CMFB sense and the wiring to the bank. For the drawn biquad1 the wiring is
read from its extracted netlist: every capacitor on a node counts once, one to the other side of
the same node counts twice, and one to vbn goes to the model's bias line instead. For biquad2 it
is the estimated wire loads of its schematic. The coupling cf shows up in both port runs as
capacitance to ground, so it is taken out of co and ci before the cards are written.

The tone runs drive a cell at its inputs or at its outputs, never both. In the filter both swing,
and the cell's products in the band then move by 2 to 10 dB and by up to 100 degrees against
the sum of the two (model records, two-tone IM3), because the pair's drains are the cell's
outputs. The cross terms x21, q21, x12 and q12 carry this. The uses deck drives every
transconductor with the whole filter's node phasors at 29 and 31 MHz, so each cell sees its own
input and output as in the filter, and runs the model's cell beside it with the cards written so
far. The node pairs of the transistor cells keep a common mode of their own. Each pair's phasor
sources hang from a centre node that carries the pair's CMFB sense, its bank at code 7 and its
wiring (and the buffer for the first node of biquad2), and every cell's sources hang from the
centres of its own input and output nodes, with its load gates on the CMFB of the node that it
drives. The cells' even-order common-mode currents then move each node's common mode at the beat
and at the sums of the tones as in the filter, and the pair's drains carry that into the
differential products. The model has no common mode, so its cells hang from vcm.

What the transistors' products at 27 and 33 MHz exceed the model's by is fitted by least squares
over the uses of each cell type: three for gm_cell, two for gm_in and one for each other cell.
Each product is weighed by the size of the whole filter's transfer from the cell's output node to
the output, times the number of cells at that use, so the residual of the fit lands where it
reaches the output least. The uses' products cancel down to about 8 dB under the sum of their
sizes, so a small error in one of them moves the filter's figure by a dB or more. A damping cell sees its input reversed at its output, so vd^2 vo and vd vo^2 are one term
there, and the fit splits it evenly between them. The bench also prints the uses' products
summed through the filter's transfer from each node pair to the output, which shows whether the
cells alone account for the filter's products.

The model's decks run at gear integration with reltol 1e-6, abstol 1e-15 and vntol 1e-9, which
the model fixture sets in place of the corner header's options. At ngspice's defaults the
model's products, 60 dB under its tones, read up to 0.9 dB high (design note on the node pairs'
common mode). The transistor decks keep the header's options, at which their two-tone products
read the same to 0.01 dB as at reltol 1e-5 or half the step.

Centre frequency is the geometric mean of the -3 dB edges, read from each AC sweep, and the bench
prints `fc_error_pct`, the distance between the model's and the transistors' centre frequency in
percent of the transistors'. It also prints `thd_error_db`, 20 log10 of the model's THD over the
transistors', both from the tone decks of the same run, and `im3_error_db`, the model's IM3 less
the transistors' in dB, from the two-tone decks. Each corner fits afresh and the bench writes no
cache. It takes about 300 s of one core at typical, where the transistors' two-tone deck alone
takes 150 s and the uses deck 63 s, and 181 s at slow and 163 s at fast (one run each, user time
of the signoff sim below, three runs at once on the machine).

## Agreement

From `signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1` on commit
cfc497f, biquad1 extracted and every other block schematic, code 7. The model figures come from
the model, the others from the transistors.

| Corner | Transistors fc | Model fc | fc_error_pct | Transistors THD | Model THD | thd_error_db |
|---|---|---|---|---|---|---|
| typical | 29.838 MHz | 30.073 MHz | 0.79 | 0.0773% | 0.0753% | -0.23 |
| slow | 27.271 MHz | 27.538 MHz | 0.98 | 0.1183% | 0.1486% | +1.98 |
| fast | 30.160 MHz | 30.379 MHz | 0.73 | 0.0680% | 0.0575% | -1.46 |

| Corner | Lower edge, transistors / model | Upper edge, transistors / model |
|---|---|---|
| typical | 20.235 / 20.557 MHz | 43.999 / 43.995 MHz |
| slow | 18.451 / 18.749 MHz | 40.306 / 40.448 MHz |
| fast | 20.439 / 20.782 MHz | 44.503 / 44.407 MHz |

The two-tone row `model_im3` compares the larger in-band product against the tone at 29 and 31
MHz, -22 dBV out per tone. At typical the transistors read -61.83 dBc and the model -60.89 dBc,
so `im3_error_db` is +0.94 dB (lower products -62.56 and -62.50 dBc). The bench runs the
transistors' two-tone at typical only and prints the model's `im3_model_dbc` at every corner
(-44.35 dBc at slow, -44.98 dBc at fast). The datasheet's im3 bench has not been run on the
resized input cells, so these have no transistor figure beside them (Records on the model,
Two-tone IM3).

With biquad1 extracted, the transistor cells at their uses, summed through the filter, read 0.4
and 1.0 dB above the whole transistor filter (-62.17 and -60.80 dBc). With every block as its
schematic the gap is 0.2 and 0.5 dB, so about half of it is the wiring on the cells' inner nets
in the drawn biquad1, which the cell runs do not see.

The model sits high on the lower edge at every corner, by 1.5 to 1.7%. That edge is set mostly by
biquad1, the drawn block. With biquad1 as its schematic the transistor filter gives 30.73 MHz and
a lower edge of 21.57 MHz at typical (one run of the bench's transistor deck outside signoff, on the
cells of commit 3ce1124, which the model commits do not change), so
the layout lowers that edge by 7%, and the wiring read from the extraction carries about three
quarters of it. The rest is wiring on the cells' inner nets, which the cell runs do not see.

The transistors' THD at slow is read at code 7, where the thd bench's row reads 0.169% at the
chosen code 4. The distortion terms were added in three steps, in runs of the bench before each
was committed. The cells' cubic terms from the tone alone gave -1.99, -0.25 and -4.32 dB at
typical, slow and fast. The outputs' and banks' terms gave -1.00, +0.32 and -1.45 dB. The bias
line and the inputs' terms gave +0.30, +0.83 and -0.44 dB (commit 0703f7b), and at typical the
model's HD2 and HD3 (0.062% and 0.069%, long spectrum record of that commit) sat within 0.6 dB of
the transistors' (0.058% and 0.068%, from the run behind the node harmonics in the model
records). Its in-band IM3 then lay about 10.5 dB below the transistors'. The cross terms, which
carry the cells' output swing, brought the IM3 within 0.4 dB at each corner on the input cells
before the resize (commit 8ef22df), and they move the THD, because they are fitted on the
products in the band alone.

Two steps mattered for the centre frequency, in runs of uncommitted versions of the bench. Taking
the cells' gate-drain coupling out of the ground capacitances and placing it between the nodes
(cf) brought typical from 1.14% to 0.82%. The load gates of the cell runs must be set without a
reset, because a reset after the search put them back at vdd - 0.5 V, which at fast read go 22%
high (1.44% against 0.72%).

These figures come from the same runs as the tables above.

| Figure at code 7 | Typical | Slow | Fast |
|---|---|---|---|
| gm_cell Gm | 1.004 mS | 0.993 mS | 0.929 mS |
| gm_in Gm | 1.802 mS | 1.709 mS | 1.723 mS |
| gm_cell go per side | 85.1 uS | 73.8 uS | 94.8 uS |
| Gm phase lead as tz | 226 ps | 178 ps | 277 ps |
| gm_cell c3, t3 at 292 mVpp | -0.023 /V^2, -388 ps/V^2 | -0.050 /V^2, -900 ps/V^2 | -0.067 /V^2, -181 ps/V^2 |
| gm_cell x21, q21, x12, q12 | -0.009 /V^2, 307 ps/V^2, 0.035 /V^2, -263 ps/V^2 | 0.131 /V^2, 166 ps/V^2, 0.075 /V^2, 57 ps/V^2 | -0.070 /V^2, 163 ps/V^2, -0.107 /V^2, -57 ps/V^2 |
| bias line vbn, kline of gm_cell | 22.7 pF, 1.94 kohm, 7.7 /V | 22.7 pF, 2.21 kohm, 10.7 /V | 22.9 pF, 1.85 kohm, 5.0 /V |
| capbank_b1n1 at code 7 | 11.469 pF | 12.603 pF | 10.335 pF |
| buffer gain | 0.858 | 0.857 | 0.854 |
| bias line kick, recovery | -0.319, 185 ns | -0.286, 210 ns | -0.290, 188 ns |
| active supply current | 5.173 mA | 3.593 mA | 7.308 mA |
| power-down supply current | 1.394 uA | 0.851 uA | 3.046 uA |

A negative kick is a rise: the tails' drains kick the bias line up by about 35 mV as the footers
close, and the cells carry 25 to 30% more Gm for the first 100 ns.

## Planted fault

`tests/faults/capbank_unit_half.patch` sizes the bank unit in `cells/gen_capbank.py` for half its
capacitance. On a copy of commit a5f785f with the patch and `make extracted`, the trim bench at
typical read fc_trimmed 42.96 MHz at code 15 (limit 31.2 MHz, 29.75 MHz without the patch), and
the model bench printed b1n1_code7_pf = 5.740 against 11.469 and fc_error_pct 0.024 at a centre
frequency of 50.96 MHz. The `[[fault]]` entry holds it to `spec:fc_trimmed`.
