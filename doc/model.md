# Verilog-A model

The model is the filter built again from four Verilog-A blocks under `model/`, which OpenVAF
compiles for ngspice (`make model`, into `build/model/*.osdi`). `model/bpf_model.spice` wires them
into `biquad1_model`, `biquad2_model` and `bpf_model`, in the same topology as the transistor
cells, and `bpf_model` has the ports of `bpf`, so the benches' fixture takes it unchanged. Every
parameter is fitted at each corner from block simulations on transistors, in the model bench.

| Block | Equations |
|---|---|
| `bw_gm` | i = act Gm (v + c3 v^3) + act Gm tz dv/dt, split between the two outputs; go per side to vcm; co, ci to ground; cf from each input to the opposite output |
| `bw_node` | per side C = c0 + d0 b0 + d1 b1 + d2 b2 + d3 b3 and G = g0 + e0 b0 + ... from the trim bits b; hold switch of gh to the held level while `hold` is up |
| `bw_buffer` | each output follows its input less the level shift, with differential gain a0 through gout per side |
| `bw_wake` | trun dr/dt = en - r with trun = tdelay/ln 2; footers f = tanh step of r at one half, 10 to 90% in trise; tbias dl/dt = 1 - l - kick tbias df/dt; act = f l, hold = 1 - f; supply current ioff + (ion - ioff) f; vcm = 0.648 vdd through 18 kohm |

`act` is the share of Gm that the cells have after a wake. It scales Gm and go of every cell and
the buffer's output, so in power-down the nodes are left to the hold switches. The wake states
are plain differential equations, because OpenVAF compiles `transition`, `absdelay` and the
event functions but gives wrong results with them.

## Fit

The model bench (`[[bench]] model`, `benches/model_bench.py`) runs four decks on the corner's
netlist, fits the cards and runs the model against the whole transistor filter.

| Deck | What it measures | Card parameters |
|---|---|---|
| blocks | each transconductor with its outputs on sources at vcm and its load gates set by a secant search for zero common-mode current: complex Gm, input, output and reverse admittance at 30 MHz, and the DC transfer over ±200 mV; each bank at all 16 codes at 30 MHz; the CMFB sense load; the buffer into 2 pF at 1 and 30 MHz | gm, tz, go, co, ci, cf, c3; c0, d0..d3, g0, e0..e3; a0, gout, shift, ci |
| wake | bias, drivers, hold, buffer and the four node pairs with their CMFB and banks, the paths between nodes open, 10 mV on every cell, from the power-down operating point | tdelay, trise, kick, tbias |
| transistors | the whole filter at code 7, AC from 8 to 110 MHz, and its active supply current | ion |
| powerdown | the whole filter's operating point with en low | ioff |

The node capacitance adds the CMFB sense and the wiring to the bank. For the drawn biquad1 the
wiring is read from its extracted netlist: every capacitor on a node counts once, and one to the
other side of the same node counts twice. For biquad2 it is the estimated wire loads of its
schematic. The coupling cf shows up in both port runs as capacitance to ground, so it is taken out
of co and ci before the cards are written.

Centre frequency is the geometric mean of the -3 dB edges, read from each AC sweep, and the bench
prints `fc_error_pct`, the distance between the model's and the transistors' centre frequency in
percent of the transistors'. Each corner fits afresh and the bench writes no cache. It takes about
25 s of one core per corner.

## Agreement

From `signoff sim signoff/baffle_wake.toml model --corner CORNER --samples 0 -j 1` on commit
1661ef7, biquad1 extracted and every other block schematic, code 7. The model figures come from
the model, the others from the transistors.

| Corner | Transistors fc | Model fc | fc_error_pct | Lower edge, transistors / model | Upper edge, transistors / model |
|---|---|---|---|---|---|
| typical | 29.753 MHz | 29.997 MHz | 0.82 | 20.151 / 20.479 MHz | 43.932 / 43.939 MHz |
| slow | 27.186 MHz | 27.475 MHz | 1.06 | 18.376 / 18.684 MHz | 40.219 / 40.402 MHz |
| fast | 30.076 MHz | 30.293 MHz | 0.72 | 20.353 / 20.696 MHz | 44.445 / 44.340 MHz |

The model sits high on the lower edge at every corner, by 1.5 to 1.7%. That edge is set mostly by
biquad1, the drawn block. With biquad1 as its schematic the transistor filter gives 30.73 MHz and
a lower edge of 21.57 MHz at typical (one run of the bench's transistor deck outside signoff, on the
cells of commit 3ce1124, which the model commits do not change), so
the layout lowers that edge by 7%, and the wiring read from the extraction carries about three
quarters of it. The rest is wiring on the cells' inner nets, which the cell runs do not see.

Two steps mattered on the way, in runs of uncommitted versions of the bench. Taking the cells' gate-drain coupling out of the ground
capacitances and placing it between the nodes (cf) brought typical from 1.14% to 0.82%. The load
gates of the cell runs must be set without a reset, because a reset after the search put them
back at vdd - 0.5 V, which at fast read go 22% high (1.44% against 0.72%).

| Figure at code 7 | Typical | Slow | Fast |
|---|---|---|---|
| gm_cell Gm | 1.004 mS | 0.993 mS | 0.929 mS |
| gm_in Gm | 1.815 mS | 1.795 mS | 1.681 mS |
| gm_cell go per side | 85.1 uS | 73.8 uS | 94.8 uS |
| Gm phase lead as tz | 226 ps | 178 ps | 277 ps |
| capbank_b1n1 at code 7 | 11.469 pF | 12.603 pF | 10.335 pF |
| buffer gain | 0.858 | 0.857 | 0.854 |
| bias line kick, recovery | -0.289, 196 ns | -0.284, 204 ns | -0.279, 189 ns |
| active supply current | 5.147 mA | 3.572 mA | 7.271 mA |
| power-down supply current | 1.394 uA | 0.851 uA | 3.034 uA |

A negative kick is a rise: the tails' drains kick the bias line up by about 35 mV as the footers
close, and the cells carry 25 to 30% more Gm for the first 100 ns.

## Planted fault

`tests/faults/capbank_unit_half.patch` sizes the bank unit in `cells/gen_capbank.py` for half its
capacitance. On a copy of commit a5f785f with the patch and `make extracted`, the trim bench at
typical read fc_trimmed 42.96 MHz at code 15 (limit 31.2 MHz, 29.75 MHz without the patch), and
the model bench printed b1n1_code7_pf = 5.740 against 11.469 and fc_error_pct 0.024 at a centre
frequency of 50.96 MHz. The `[[fault]]` entry holds it to `spec:fc_trimmed`.
