Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below was recomputed from the plan's own figures before it was accepted. A second
reading of the plan added the cases R1 to R3, which were then run on the first-cut circuit. No limit
of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - Biquad2's second node swings Gm/(ωC4) = 2.4 times its first node at 30 MHz, so 200 mVpp at
       the output puts 555 mVpp on the feedback cells' gates and drives the forward cell's loads out
       of saturation at slow, 1.08 V, -40 C.
     - serious
     - Node scaling. The forward cell of biquad2 is ``gm_half`` (0.5 mS) and its feedback path is
       two ``gm_cell`` in parallel, so that node swings 1.2 times the first node with the same
       capacitors.
     - ``thd`` bench prints the peak-to-peak swing of every node pair.
   * - DR2
     - Cell outputs and sense resistors load every node. With Gm/go = 40 the two biquads lose about
       1.4 dB at 30 MHz at typical and 2.9 dB at slow, which the trim cannot restore.
     - serious
     - The losses are carried in the design code: each damping cell is Gm - G1 - (C1/C2) G2 and
       the input cells are sized for 0 dB at 30 MHz with the losses and the buffer gain.
     - ``tests/cases/test_filter_design.py`` (loss correction); ``trim`` bench ``gain_db`` at every
       corner.
   * - DR3
     - One CMFB design on all four nodes leaves the first node of biquad2 (most load gates, 5.6 pF at
       code 0) with 25 to 36 degrees of phase margin.
     - serious
     - The CMFB output stage is scaled with the gate load of its node (``cmfb_node1`` for the first
       nodes, ``cmfb_node2`` for the second), designed at biquad2's first node, code 0, fast.
     - ``cmfb`` bench prints the phase margin of all four loops at codes 0 and 15.
   * - DR4
     - The bias block drew 0.2 mA from vdd that could not be switched, so power-down read about
       200 uA at fast, 1.32 V, 125 C.
     - fatal
     - Every bias line is a gate line of the one reference diode, RC-isolated, and the bias block
       has no vdd connection.
     - ``powerdown`` bench ``idd_ua`` at fast.
   * - DR5
     - A free-running controller clock on dvdd adds 3 to 6 uA in power-down, outside a row that
       excludes only the reference current.
     - serious
     - dvdd counts in ``idd_ua``, and a clock gate opened by en stops every flop in power-down.
       The gate is an OR in front of the clock tree, because the kit's latch-based gate toggles
       with the clock and drew 0.56 uA at fast.
     - ``powerdown`` bench ``idd_ua`` at fast, which adds the routed controller's dvdd current as
       transistors with the clock running to the filter's vdd current.
   * - DR6
     - A fixed divider tap cannot follow the PMOS load gate voltage over corners, so every wake
       would start with the loads about 0.13 V off, and vcm would move if it shared that string.
     - serious
     - ``vcmfb_hold`` comes from a diode-connected replica of a load at the loads' current density,
       vcm has its own high-value string, and the holds open a few nanoseconds after run.
     - ``powerdown`` bench ``vcmfb_hold_error_mv``; ``wake`` bench at every corner.
   * - DR7
     - With a constant reference current, Gm drifts -19% at 125 C and +21% at -40 C, so the trim
       cannot reach 30 MHz at slow and hot with wcs capacitors, or at fast and cold with bcs.
     - serious
     - The bench reference current is PTAT, 20 uA at 27 C, which the datasheet states as a
       requirement on the chip's bias.
     - ``trim`` bench ``fc_untrimmed_mhz`` at every corner, and the crossing runs before the corners
       close.
   * - DR8
     - The follower sits 30 to 40 mV higher in Vgs than planned (body effect), so a footer under
       the sink would push the sink into triode at the output trough at slow.
     - minor
     - Followers at about 2 uA/um and L = 0.5 um, with the power-down switch in the follower's
       drain.
     - ``thd`` bench at slow.
   * - DR9
     - The tail headroom was taken at Vsb = 0 with no signal. With body effect and the signal
       trough it falls to about Vdsat.
     - serious
     - Headroom restated at the signal peaks with body effect. The footer sits between the tail's
       drain and the pair's source, so its drop never shifts the mirror's Vgs, and the tails are
       sized for low Vdsat.
     - ``thd`` bench at slow.
   * - R1
     - The PMOS loads were budgeted only at slow, 1.08 V, -40 C. At 125 C and 1.08 V the PTAT
       current rises 1.7 times and mobility falls, so the loads' overdrive nearly doubles while
       only 0.36 V is left at rest.
     - serious
     - The case held in part. In the gm_cell testbench (schematic, run once outside CI) at slow
       process, 1.08 V, 125 C the loads keep
       61 mV above Vdsat at the signal peaks, but the tails sit 17 mV inside triode at rest and
       51 mV at the peaks, and Gm compresses 1.4% over 400 mVpp. The whole filter still meets both
       rows there: gain -1.08 dB at code 2 and THD 0.21% at 200 mVpp. The tails' headroom stays
       on the pending list for the cell work.
     - Own rows ``gain_slow_hot`` and ``thd_slow_hot`` at slow, 1.08 V, 125 C.
   * - R2
     - The capacitor hold switches were planned as NMOS without a vdd port. At slow, 1.08 V, -40 C
       an NMOS from a 0.70 V node has 0.38 V of gate drive and would leave the nodes floating in
       power-down.
     - serious
     - The capacitor banks have a vdd port and thin-oxide transmission gates (NMOS 2 um and PMOS
       4 um). They conduct in power-down, where they are needed, and their off leakage
       in active mode is a few nA against milliamps.
     - Own row ``hold_error_slow``, now read over the whole sleep (see RV1).
   * - R3
     - The wake bench started from the power-down operating point, which is an infinitely long
       sleep. A wake after a short sleep, with nodes still disturbed by the sleep transition, was
       never tested.
     - serious
     - The drivers close the holds about 4 ns before they open the footers and headers on sleep,
       and open the holds 2 to 3 ns after the footers close on wake. ``run`` and ``run_b`` switch
       within 0.3 ns of each other, so little unbalanced charge reaches the nodes. These times come
       from the drivers testbench with 4 pF loads (schematic, outside CI).
     - The ``wake`` bench wakes from the power-down operating point and after sleeps of 0.1, 2 and
       20 us, and reports the worst.

Review of the first cut
-----------------------

The landed first cut was read once more, with its benches, logs and waveforms, after a full CI
run. Each finding below was shown by a simulation. The figures in the last column come from
``signoff sim signoff/baffle_wake.toml BENCH --corner CORNER`` on the schematic, and where named
from the signoff run in .ci/run on commit 03cc706, with biquad1 drawn and extracted and every other
block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - RV1
     - The held level was read at one instant, 6 us into the sleep. Over the whole sleep every
       integrating node was kicked +52 mV (typical), +64 mV (slow) and +42 mV (fast) when the
       filter went to sleep, and the follower's class-A sink took about 18 us to pull it back. In
       the DC power-down state at fast the follower sat 21 mV above vcm.
     - serious
     - The bench takes the worst of both sides of all four node pairs from 50 ns after en falls
       to the end of a 40 us sleep, and in the DC power-down state. The kick came from the footers
       cutting about a nanosecond before the headers on sleep, so the header driver is wider and
       both cut together. The offset came from node leakage that starved the follower's output
       stage at fast, so the sink carries twice the current. Later the drivers cut run and run_b
       with mirror-image edges, which removed most of the remaining kick.
     - ``powerdown`` bench, rows ``hold_error`` and ``hold_error_slow``: 7.4 mV (typical), 24.8 mV (slow) and 28.3 mV (fast), each the worst over the sleep. The 20 mV
       aim is missed at slow and fast. With the mirror-image edges and biquad1 extracted, in the
       signoff run on 03cc706: 19.9 mV (slow) and 13.3 mV (fast), and 6.7 mV at typical from
       ``signoff sim`` on d9be738, so the aim is met at the three corners; 12.2 to 32.4 mV over
       the 8 mismatch samples at fast (own row ``hold_error_mismatch``).
   * - RV2
     - At slow, and now and then at typical, no DC operating point is found, and the benches run
       from ngspice's transient fallback.
     - serious
     - Gmin stepping shunts every node to ground, and vcm behind the high-value string (about
       0.7 Mohm) stays near zero until the CMFB loops have left their range. The hold cell now
       switches in a second divider of the same 24/37 tap in active mode, 37 rppd units with an
       18 kohm Thevenin resistance and 15 uA at typical, with thick-oxide switches at both ends
       driven from one local edge. The unit value, not the Thevenin resistance, decides: a string
       of 5.7 kohm units (48 kohm) still failed, because each node of the ladder carries its own
       shunt. Still open: two of eight mismatch samples at slow (``thd``) and the crossing of slow
       process, 1.08 V and 125 C, where the CMFB is out of range (``trim``, ``thd``). The
       reference's v(vdd)/vdd factor and the thd bench's ``optran`` stay for these. Later the
       hold cell tied vcm_hold, which floated in active mode, to vcm through a PMOS switch, and
       the cmfb bench took the fixture's reference; with that the slow, 125 C crossing converges.
     - The run.log of every bench at typical, slow and fast on the schematic: the nominal runs of
       function, trim, thd, cmfb, power, powerdown, noise, holdloop, startup and wake have no
       transient fallback and no failed gmin stepping. The fallback remains in ``thd`` mismatch
       samples 3 and 5 at slow, and in 2 of the 10 operating points of ``trim`` and ``thd`` at
       the slow, 125 C crossing. In the signoff run on 03cc706 no run.log holds a transient
       fallback, at any corner, crossing row or mismatch sample. Outside CI, ``thd`` at slow
       with 8 samples still takes it in samples 1, 3, 5 and 8, and fails in sample 1 (pending
       row ``dc_operating_point``).
   * - RV3
     - No run showed that the hold follower, a feedback amplifier driving every held node through
       the switches, is stable.
     - serious
     - The follower's feedback input is a port of its own (``sense``), tied to vcm_hold in the
       filter, so a bench can break the loop in place.
     - ``holdloop`` bench, own row ``hold_loop_phase_margin``, Middlebrook's double injection in
       power-down at codes 0 (lightest load) and 15: 58.8 and 68.2 degrees (typical), 56.4 and 66.3 (slow), 81.4 and 89.6 (fast) at codes 0 and 15.
       Signoff run on 03cc706: 58.8 and 67.9 (typical), 56.4 and 66.1 (slow), 81.4 and 87.3 (fast).
   * - RV4
     - No run showed start-up from power-on, so a second stable state of the CMFB integrators or
       the hold loop was not excluded.
     - serious
     - A bench ramps the supply from zero in 10 us, once with en high and once with en low for
       50 us. Both runs start from zero (no operating point).
     - ``startup`` bench, own rows ``startup_settle`` and ``startup_wake``: settled 0.07 us (typical), 0.87 us (slow) and 0.07 us (fast) after the ramp, and woke in 67, 133 and 100 ns.
       Signoff run on 03cc706: settled 0.067 us at all three corners, woke in 66.7, 166.7 and 100 ns.
   * - RV5
     - Gain at 30 MHz spanned -1.32 dB (fast) to +0.35 dB (slow) against ±1.5 dB.
     - serious
     - The trim bench splits the gain between core and buffer. The buffer varies by 0.05 dB over
       the corners and the core by 1.7 dB, from the node losses. The input cells are calibrated
       to +0.2 dB at typical, which centres the span. Narrowing it needs a higher Gm/go. With
       biquad1 drawn the span moved down to -1.71 dB at fast, 1.08 V, 125 C, so the calibration
       now starts from the extracted typical run and aims at +0.49 dB (gm_in 1.809).
     - ``trim`` bench ``gain_db``: +0.19 dB (typical), +0.82 dB (slow), -0.88 dB (fast) and -0.62 dB at slow, 1.08 V, 125 C. The aim of ±0.75 dB is missed by about 0.1 dB.
       Signoff run on 03cc706: +0.46 dB (typical), +0.97 dB (slow), -0.69 dB (fast), -0.37 dB
       (slow, 125 C), +1.29 dB (fast, -40 C) and -1.36 dB (fast, 1.08 V), all within ±1.5 dB;
       the aim of ±0.75 dB is missed at slow and at the two fast crossings.
   * - RV6
     - No row checked the passband shape, so a change that narrows the band while keeping fc
       would pass.
     - minor
     - The trim bench prints the -3 dB edges at the chosen code.
     - Own rows ``band_edge_low`` (19.2 to 20.8 MHz) and ``band_edge_high`` (43.2 to 46.8 MHz):
       20.36 and 44.34 MHz (typical), 20.21 and 44.49 MHz (slow), 20.15 and 43.66 MHz (fast).
       Signoff run on 03cc706: 20.15 and 43.93 MHz (typical), 19.81 and 44.09 MHz (slow), 20.35
       and 44.45 MHz (fast).

   * - RV7
     - CI installed its Python packages into whatever ``python3`` it found, and a fresh Debian
       refuses pip into its system interpreter.
     - minor
     - The Makefile builds a venv under ``build/`` from ``requirements.txt``, and ``.ci/run``
       installs ``python3-venv`` with apt where the venv module is missing, then puts the venv
       first on PATH so that the benches' post steps use it too.
     - ``.ci/run`` from a clean clone with an empty HOME and the system's PATH only
       (``env -i HOME=$(mktemp -d) PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``).
       On 03cc706 it passed in 696 s on 8 cores, with SIGNOFF OPEN on both configurations.
   * - RV8
     - Below 3 MHz the response flattens at -37 to -42 dB, because the second integrator of each
       biquad is lossy (Gm/go about 12).
     - minor
     - None in this step. The output conductance stays on the pending list with its figures
       (``gm_cell_output_conductance``), and the datasheet will state the rejection at 1 MHz and
       at DC.
     - ``function`` bench, and the cell testbench ``gm_cell_ac`` behind the pending row.

Review of the whole specification built
---------------------------------------

The plan's design review, in its section "Review of the whole specification built", took the
whole specification once it was built and passed every row, and found the cases RV9 to RV16 in the
logs and waveforms of a clean-clone CI run and of two trial runs. Each was shown by a run. The
figures in the last column come from the signoff run in .ci/run on a clean clone of commit
4160d1f (run CI4 of the datasheet), with biquad1 extracted and every other block on its schematic,
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - RV9
     - The start-up row with en high no longer powered up a running filter. With the controller in
       the bench the clock started at the end of the ramp and reset was released 200 ns later, so
       the row timed an ordinary wake after reset.
     - serious
     - The startup bench runs the clock from the start of the 10 us ramp and releases reset at
       7 us (0.7 of the supply), so the filter is enabled while the supply still rises. The
       controller's outputs leave through kit buffers on dvdd, so their level follows the ramp.
       The old case (reset 200 ns after the ramp) stays as a second case, and ``startup_settle_us``
       is the worse of the two.
     - ``startup`` bench, rows ``startup_settle`` and ``startup_wake`` at every corner:
       settling 0.467 us (typical), 0.500 us (slow) and 0.500 us (fast), the worse of the two cases each time (the power-on case settles 0.033 us after the ramp at every corner); wake after 50 us with en low 166.7, 166.7 and 200.0 ns.
   * - RV10
     - The held-level rows started 50 ns after the holds close and left out a dip of 68 to 76 mV
       of the first node pair of biquad2 about 3 ns after the holds close at fast.
     - serious
     - The rows read from the moment the holds close (hold crossing half supply); the figure from
       50 ns on is printed beside it as ``hold_settled_mv``. The dip was traced to the
       transconductors' footers, which give up their channel charge onto the pair sources as
       ``run`` falls, and not to the output followers. Dummy devices and kick capacitors were
       tried; the best (29.8 mV) cost the DC operating point at slow and 0.8 dB of gain at ff,
       1.08 V, 125 C, so it is not taken. The design note on the held nodes' dip has the attempts.
     - ``powerdown`` bench, row ``hold_error``: 68.7 mV (6.98 mV from 50 ns on),
       not met and pending. ``held`` bench, row ``hold_error_slow``: 25.9 mV, met; row
       ``hold_error_mismatch``: 66.0 to 73.0 mV (10.7 to 23.3 mV from 50 ns on), not met and
       pending.
   * - RV11
     - At ss, 1.08 V, 125 C the CMFB ran out of range: node pairs 20 to 79 mV below vcm, a held
       level of 85.9 mV, and a wake whose output collapsed to -27 dB after it first settled.
     - serious
     - The CMFB's reference tails sat at a lower Vds than the cells' tails, so the master could
       not follow them. The CMFB pair and its footers now run at the cells' densities, and the
       slow-path hold switches are long so that the wider spread of the slow path does not kick
       the held nodes. The design note on the CMFB's range has the figures.
     - ``trim`` bench prints ``cm_error_mv`` at every corner and crossing row (own row
       ``cm_error_slow_hot``, 20 mV): 0.94 (typical), 2.61 (slow), 4.00 (fast), 1.58 (ff, 1.32 V, -40 C), 2.30 (ff, 1.08 V, 125 C) and 4.26 mV (ss, 1.08 V, 125 C), and 1.69 to 16.35 mV over the 8 mismatch samples at typical. ``held`` bench, own row
       ``hold_error_slow_hot``: 47.8 mV, met (33.1 mV from 50 ns on). Wake at that crossing: 200.0 ns at code 1, each of the four wakes to 89.0 mVpp and held within 1 dB to the end of its window, settling
       with no collapse.
   * - RV12
     - ready was never checked against the transistor filter.
     - serious
     - The wake and startup benches record ready and print ``ready_margin_ns``, the time from the
       output's settling within 1 dB to the rise of ready, the worst over every wake of the run.
     - Own rows ``ready_margin``, ``ready_margin_slow_hot``, ``ready_margin_fast_cold``:
       651.3 (typical), 643.1 (slow), 642.8 (fast), 642.8 (ss, 1.08 V, 125 C) and 642.9 ns (ff, 1.32 V, -40 C). ``ready_margin_startup``: -158.0 (typical), -1457.8 (slow) and -424.8 ns (fast), not met and pending, because in the
       power-on case ready counts clock periods while the filter waits for its supply.
   * - RV13
     - With rst_n held low the controller's clock gate stayed open, and the routed controller drew
       13.2 uA at fast.
     - serious
     - The gate is shut while rst_n is low and opened by its rise for the reset synchroniser. The
       count flops clear without a reset of their own, which keeps the reset net free of buffers.
       The powerdown bench counts the worse of reset released and reset held.
     - ``powerdown`` bench, ``idd_ua`` at fast: 4.49 uA against 5 uA, of which 3.04 uA is the filter and 1.44 uA the controller with reset released (1.30 uA with reset held, against 13.2 uA in the review's trial before the fix). ``logic`` bench: reset held with
       the clock running, failures 0.
   * - RV14
     - biquad1's own row was held on the schematic, because its testbench held undrawn cells.
     - minor
     - The testbench holds biquad1 alone: its bias lines from an NMOS diode on the PTAT reference,
       vcm, enables and code from sources, and biquad2's input as its gate capacitance (252 fF a
       side at typical, from the model bench's cell fit).
     - ``signoff run signoff/biquad1.toml``: DRC, LVS, extraction and the planted fault pass, and the row biquad1_band reads 18.0 dB (typical), 18.9 dB (slow) and 16.1 dB (fast) against 10 dB on the extracted block: SIGNOFF PASS.
   * - RV15
     - The wake bench ran code 7 at every corner, and fast at -40 C (code 15) was never woken.
     - minor
     - The wake bench runs the trim search first and wakes at the code it chooses. An own row
       wakes at ff, 1.32 V, -40 C.
     - ``wake`` bench, rows ``wake`` and ``wake_fast_cold``: 166.7 ns (typical, code 7), 200.0 ns (slow, code 4), 200.0 ns (fast, code 7) and 200.0 ns at ff, 1.32 V, -40 C (code 15).
   * - RV16
     - The model's distortion was about twelve times below the transistors'.
     - serious
     - Each block alone at its swing in the filter (cell testbench ``block_thd``) showed that the
       transconductors set the third harmonic, mostly as a charge term at 30 MHz that a DC fit
       cannot see, and that the second harmonic comes from biquad1's extracted coupling of outp
       and x2p onto the bias line vbn. The model carries both as equations fitted in the model
       bench at each corner.
     - ``model`` bench, own row ``model_thd`` (within 3 dB): +0.25 dB (typical), +0.69 dB (slow) and -0.53 dB (fast). The model's in-band
       IM3 is still about 10.5 dB below the transistors': input intercept 10.6 dBV on the model
       against 5.5 dBV from the datasheet's im3 bench (run T1; pending row ``model_im3``).

Review of the held state made robust
------------------------------------

The plan's design review, in its section "Review of the held state made robust", read the landed
circuit after a clean-clone CI run and found the cases RV17 to RV23 in its logs and waveforms.
The figures in the last column come from the signoff run in .ci/run on a clean clone named in the
datasheet's run list (run CI8), with biquad1 extracted and every other block on its schematic,
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - RV17
     - The held level at fast, read from the moment the holds close, was 68.7 mV against 50 mV
       (66.0 to 73.0 mV over 8 mismatch samples): every node pair dipped about 3 ns after the
       holds closed, as the thick-oxide footers gave up their channel charge through the pairs.
     - serious
     - Each footer is split into a thin-oxide switch on run next to the pair's source and the
       thick-oxide device below it, whose gate is a local line run_f that falls only after the
       switch has opened. The switch carries about a sixth of the thick device's charge, and the
       thick device's charge lands between the two. The run sleep resistor is set so that the
       footers cut a little after the headers, which balances the loads' charge. The wake bench
       wakes 40 and 130 ns after a sleep edge.
     - ``held`` and ``powerdown`` benches in run F3, on biquad1 as drawn (row EX1):
       ``hold_error`` 28.0 mV at fast (68.7 mV before), ``hold_error_mismatch`` 24.7 to 35.9 mV,
       ``hold_error_slow`` 36.7 mV, ``hold_error_slow_hot`` 33.2 mV, all against 50 mV. ``wake``
       bench with six wakes: 166.7 to 233.3 ns at every corner and crossing, ready 609.7 ns or
       more after the output settles. The design aim of 25 mV is not reached (pending note
       ``hold_sleep_edge_dip``).
   * - RV18
     - At ss, 1.08 V, 125 C the held level passed by 2.2 mV, every node was still 31 to 33 mV off
       100 ns after the holds closed, and mismatch was not run there.
     - serious
     - The smaller kick of the split footers leaves the nodes within 20 mV from 100 ns on. The
       hold follower is unchanged: a sink that only a kick turns on was not built, so a larger
       kick still takes microseconds (pending note ``hold_recovery_high_kick``).
     - ``held`` bench at ss, 1.08 V, 125 C in run F3: own row ``hold_recovered_slow_hot`` 15.7 mV
       against 20 mV, ``hold_error_mismatch_slow_hot`` 31.6 to 37.2 mV over 8 samples against 50 mV.
   * - RV19
     - The gain at ff, 1.08 V, 125 C was -1.41 dB, 0.09 dB inside its row, and over 8 mismatch
       samples there it reached -1.54 dB. The span over the rows was 2.7 dB, 2.3 dB of it from the
       core, whose node losses grow with temperature as the cells' Gm/go falls.
     - serious
     - The input cells have a narrower pair over a shorter degeneration, so their Gm rises towards
       125 C against the loop cells' and the gain follows the node losses. Longer loads and a
       longer pair, and a follower with its bulk on its source, were tried and not taken (design
       note on the gain spread).
     - ``trim`` bench: -0.88 dB (ff, 1.08 V, 125 C) to +0.81 dB (ff, 1.32 V, -40 C) over every
       corner and crossing; own row ``gain_mismatch_fast_low_supply`` -0.95 to -0.71 dB over 8
       samples; THD 0.049 to 0.148%, active power 6.18 mW.
   * - RV20
     - The start-up benches ran code 7 at every corner.
     - serious
     - The startup bench runs the trim search first and powers up at the code it chooses. Own
       rows at ss, 1.08 V, 125 C and ff, 1.32 V, -40 C.
     - ``startup`` bench: settling 0.500 us and ready 596.3 ns after the output at ss, 1.08 V,
       125 C (code 1), 0.467 us and 616.6 ns at ff, 1.32 V, -40 C (code 15).
   * - RV21
     - ready rose up to 1.46 us before the output was valid on a power-on with reset released
       inside the supply ramp.
     - serious
     - An input supply_good from the chip's supervisor joins rst_n in front of the reset
       synchroniser, so ready stays low and its count restarts while the supply is below the
       supervisor's threshold (1.04 to 1.08 V). A detector of the IP's own was weighed and not
       built (controller document). A supply dip to 0.85 V with en high is a bench case.
     - ``startup`` bench, row ``ready_margin_startup`` unchanged: 629.6 (typical), 433.6 (slow)
       and 616.9 ns (fast), against -158.0, -1457.8 and -424.8 ns before. ``brownout`` bench:
       ready 647.6 ns or more after the output settles, and 0 ns of ready on a wrong output.
       ``supply_floor`` bench: 1.02 V at slow, 1.01 V at ss, 1.08 V, 125 C. ``logic`` bench with the
       supply_good cases: 0 failures; ``flow`` bench on the larger controller: 23.84 and 0.086 ns
       of slack, 0 violations.
   * - RV22
     - The model's in-band IM3 was about 10.5 dB below the transistors'.
     - serious
     - Two tones at 0.5, 2 and 8 MHz spacing on the transistors, and with the slow states held,
       showed that each transconductor's own curvature with its own output swing sets the product,
       not a slow state. The model's transconductor carries cross terms in the input and output
       swings, fitted from every cell at its use in the filter (model records).
     - ``model`` bench, own row ``model_im3``: +1.10 dB at typical (model -58.7 against
       transistors -59.8 dBc at -22 dBV a tone); ``model_thd`` -2.31 to +2.61 dB.
   * - RV23
     - ``make conventional-wake`` stopped because its patch no longer applied.
     - minor
     - The patch follows the wake bench as it is now, and the comparison was rerun.
     - ``make conventional-wake`` at the three corners and ss, 1.08 V, 125 C (datasheet run C2).
   * - EX1
     - The held level at fast read 52.7 mV on biquad1 as drawn; the reduced netlist had hidden it.
     - serious
     - Fingers merged by m with every parameter and coupling; run sleep resistor 38u.
     - ``held``, ``powerdown`` in run F3: 28.0 mV.
