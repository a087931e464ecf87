Design review
=============

The plan went through a review before any design work, against the specification
and the limits alone. Each finding below is a concrete failing case. The plan
carries every fix, and no limit was eased. A second reading of the plan gave the
cases S1 to S4, which were worked from the plan without simulation and then checked
against the sequencer as built. The last column names the test or run that covers
each case now; where that run misses its limit, the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt with a 1.4 V winner, the vcom-side gates of the seven losing OTAs load vcom
       with 0.45 to 0.75 pF, so the vcom pole falls to 8 to 14 MHz. With the OTA mirror
       poles left out, the loop had 0 to 35 degrees of margin.
     - serious
     - Mf matched across cells but sized for gm in weak inversion, Cvcom taken from the
       devices, mirror poles in the budget, 55 degree aim.
     - loop bench at vwin 0.9 and 1.4 at every corner, loop broken by voltage
       injection so Cvcom is the devices' own
   * - R2
     - At ss_cold with a 1.4 V winner the runner-up falls to 0.45 V on Gm times 25 mV
       into Cg, 0.6 to 2.1 us, after the planned capture, so code latched two bits.
     - serious
     - Compete window of 14 cycles (1.4 us), 1.0 us decision budget at the worst
       corner, faster vcom pole. The squarer threshold stays near 0.45 V.
     - decide at every corner with vwin 0.9 and 1.4; system at every corner
   * - R3
     - At ss_cold and 1.7 V a long pfet pair leaves the winner's tail out of
       saturation for a 1.4 V winner.
     - serious
     - Pair wide and short (L at most 0.5 um), well on the common source, vb at most
       about 0.6 V for a 1.4 V input.
     - decide at ss_cold with vwin 1.4 prints the winner's tail Vsd
       (winner_tail_vsd_v); offset at vrest 1.4
   * - R4
     - At ss_cold with 0.9 uA, 2 pF bias lines settle about 2.6 us after power-up,
       after compete has begun.
     - serious
     - Boost timed by ana_boost, at most 0.5 pF a line, t_wake printed only with a
       correct code.
     - bias bench at every corner (project row bias_settle, at most 1.0 us); system
       at ss_cold
   * - R5
     - At ff_hot a reference diode leg on VDDA draws 1.1 uA in power-down.
     - serious
     - Diode leg and setting source on a bench-only supply, only the output device on
       VDDA.
     - system at ff_hot, i_down from VDDA alone
   * - R6
     - At ff_hot an off pfet of L = 0.15 um leaks 27 nA per um, so eight squarers alone
       give 216 nA.
     - serious
     - L of at least 0.5 um or a stack of two on every device that is off in
       power-down with VDDA across it.
     - system at ff_hot (powerdown_current)
   * - R7
     - Right after power-down each vb floats up through its Mb and draws a falling
       current, so an early reading is high.
     - serious
     - i_down read at least 5 us after entry, two windows agreeing within 10 %.
     - system bench; the window rule has its own tests in tests/test_measure.py
   * - R8
     - Code kept over reset leaves nine outputs unknown, and an abort needed the clock.
     - serious
     - rst_n clears state, first rank, code, done and tie. Every ana_ output is gated
       by the pu pin.
     - reset bench (Icarus); sequencer test with the clock stopped after pu falls
   * - R9
     - Without a window, a decision at 1.2 us passes while the sequencer latches two
       bits.
     - serious
     - decide.correct is the hot vector at the end of the 1.4 us window, and t_decide
       the last entry into the final one-hot that holds to it.
     - decide at every corner; measurement tests for a late decision; the planted
       fault that slows the OTA fails decision_time
   * - R10
     - The OTA terms were not divided by the buffer slope of 0.83, and the sweep reads
       1.18 sigma against the highest of seven.
     - minor
     - Budget restated at the input. The limit still holds.
     - offset at vrest 0.9 and 1.4
   * - R11
     - With Mf matched to Mb, g[win] sits 0.13 to 0.23 V above vh near the rail at
       ss_cold.
     - minor
     - Wide Mf in weak inversion, g[win] about 0.1 V below vh.
     - decide prints g[win] minus vin[win] (g_minus_vin_v)
   * - R12
     - A 1/0.15 gate settles in about 130 ns at ss_cold.
     - minor
     - Gate about 4/0.15, settling under 200 ns.
     - decide at ss_cold with vwin 0.9
   * - R13
     - CI time unproven; faults on mismatch rows double it.
     - minor
     - One transient per decide run, faults on six-run rows, one decide and one offset
       run timed first.
     - bench times from one full run, recorded in doc/runs.rst
   * - R14
     - Two cascaded macros synchronise pu apart, so two compete windows can be 100 ns
       apart.
     - minor
     - One sequencer for both cores. bagwin_seq takes the channel count as a parameter
       and, at sixteen, drives both cores' controls from the same flip-flops, so both
       compete windows open on one clock edge, and takes tie over all sixteen bits.
     - sequencer16 bench (cascade_sequencer), the Icarus tests at 8 and 16 channels
       (cascade_reset), the cascade bench with both cores on the one sequencer, and the
       planted fault seq_rank_eight_bits
   * - S1
     - A pu low that no clock edge samples (clock stopped, or shorter than a period) is
       lost, so the next rise runs no decision and the old code stands as done.
     - serious
     - Both pu synchroniser flip-flops are cleared asynchronously while pu is low and
       released through the clock.
     - sequencer test: stopped-clock and short-low cases
   * - S2
     - winner_30mv, offset_sigma and decision_time bind on extracted transistors, but
       only the schematic was judged.
     - serious
     - Configurations of kind analog for bagwin_array and for the whole bagwin_core run
       DRC, LVS and extraction and the decide bench on the drawn cell, and every bench of
       signoff/bagwin.toml simulates the extracted core.
     - array_winner_30mv (signoff/bagwin_array.toml), core_winner_30mv
       (signoff/bagwin_core.toml), and every row of signoff/bagwin.toml
   * - S3
     - pu falling in the last compete cycle lets the copy write zeros into code and
       raise done.
     - serious
     - Copy and done only while a pu-valid flag, cleared asynchronously by pu low, is
       still set.
     - sequencer test: pu falling in every cycle of a decision
   * - S4
     - done stays high with the old code for two to three clocks after pu rises, so a
       controller reads the old code as the new result.
     - serious
     - done, but not code, is cleared asynchronously while pu is low.
     - sequencer test: second decision with a different winner, code read at the
       first done

Second round
------------

The first circuit was read again with its waveforms, its per-phase supply current, a
long power-down run and crossing runs, together with the plan for the drawn array.
The cases below were added to the plan and worked into the circuit, the benches and
the layout. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt every OTA drove its full output current into its own clamp on g while
       compete was low, so the core drew 61.6 uA from power-up to compete and 67 uA
       through sample and hold, against 36.8 uA during compete.
     - serious
     - While compete is low, two enables open the OTA's output, so no output device
       drives g and the mirrors keep their operating point (first circuit: dp and dn
       held at VSSA and pm at VDDA). g is clamped only in power-down. active_current
       reads the mean over the whole decision.
     - system prints i_active_ua and the mean of each phase; project row
       phase_current (i_phase_max_ua at most 60 uA at tt)
   * - M2
     - vh, vb, vcom and the OTA mirror nodes floated in power-down, so the supply
       current fell as 1/t and two windows 10 % apart passed on a decay.
     - serious
     - The sampling gates stay closed in power-down, vb is held at VSSA with the
       drain of Mb opened, vcom and the OTA tail are held at VSSA, the mirror
       nodes by their power-down holds, and the boost replica node xp at VDDA.
     - system at every corner (i_down_na from two windows 5 us after entry, and
       i_down_end_na); make powerdown-record, 100 us at ff_hot, recorded in
       doc/runs.rst
   * - M3
     - A 1.4 V winner at ss_cold left its tail 0.145 V of Vsd against about
       0.12 V of saturation voltage.
     - serious
     - Tail of three 4/0.5 units of the vbp diode, whose saturation voltage is
       70 mV at ss_cold.
     - decide prints winner_tail_vsd_v and runnerup_sink_vds_v; project rows
       winner_tail_* and runnerup_sink_* hold each 50 mV above the device's
       saturation voltage at that corner
   * - M4
     - The slowest decision of the first circuit was at ss, 70 C, 1.7 V with high
       resistors and capacitors, not at ss_cold.
     - minor
     - The crossing is run on the extracted array with a 1.2 us bound.
     - make crossings (benches/crossings/crossings.toml), recorded in doc/runs.rst
   * - M5
     - Once the array is drawn, a fault planted in a leaf would not reach the
       simulated circuit if the layout typed its own sizes.
     - serious
     - layout/bagwin_array.tcl takes every device and size from the built leaf
       netlists, and the circuit fault rebuilds the netlists and the layout.
     - the faults check of signoff/bagwin.toml
   * - M6
     - With bagwin_array listed alone, decks and the array's schematic could not
       find bias, ctrl and bagwin_cell.
     - serious
     - spice/bagwin_array.spice includes bagwin_cell and the four leaves, and the
       decks include the bias and ctrl netlists.
     - drc, lvs, pex and array_winner_30mv in signoff/bagwin_array.toml
   * - M7
     - The loop bench never saw the drawn vcom strap.
     - serious
     - The loop bench is a command bench that reads the wiring on vcom, one g, one
       vb, vbn and vbp from the extracted array and loads the leaf-built loop with
       it. decide prints the vcom overshoot after a 5 mV step of the winner.
     - loop_stability; vcom_overshoot_pct in decide; tests/test_loop_wiring.py
   * - M8
     - A faithful model tracks a circuit slip, so model_agreement can't catch it.
     - serious
     - A project row on the model's own decision time, with the model.
     - model_decision; the planted fault ota_tail_unit_long
   * - M9
     - Every g rises at the start of compete and the runner-up then slides down,
       which sets decision time and resolution.
     - minor
     - Each g is preset to its own score while the gates sample, and the OTA's
       mirrors stay at their operating point with the output opened, so compete
       starts with every g at its own level and no g rises. The runner-up still
       slides down from its score.
     - decide (decision_worst at every corner); stretch rows resolution_15mv and
       decision_time_fast

Third round
-----------

The specification built, the circuit was read again with its extracted wiring per net,
held-out and crossing runs and mismatch samples at ss_cold and ff_hot, together with the
plan for lower offset and a faster decision. The cases below were worked into the
circuit and the benches. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A smaller compensation capacitor can't hold the margin. At ff_hot with a
       1.4 V winner and 150 fF, the crossover moves from 12 to 15 MHz, above the
       three mirror poles of the OTA (13 to 18 MHz), and the margin falls to about
       21 degrees. About 350 fF is the least that keeps 45 degrees at those poles.
     - serious
     - The mirror nodes dp, dn and pm set the margin, so the capacitor shrinks only
       once their poles move out or the compensation changes, and the loop bench,
       not the model, judges it. The capacitor stays 15 x 15 um (about 0.47 pF); the
       faster decision comes from the preset of g, the OTA's start and the squarer.
     - loop bench at every corner (loop_stability) and at the crossings
       (make crossings)
   * - T2
     - The loop bench loaded vcom, vbn, vbp, g and vb from the extraction but not the
       OTA's inner nets (tail, dp, dn, pm and cz, 80, 49, 37, 39 and 27 fF in cell 3),
       so 55.7 degrees at ff_hot read 48 with them.
     - serious
     - The loop bench loads every inner net of the winner's OTA from the extraction,
       found from the leaf netlist, and gives no figure when one is missing.
     - loop_stability; tests/test_loop_wiring.py; decide's vcom_overshoot_pct
   * - T3
     - Degenerating the mirrors for offset with gm R of 1 halves their poles (44
       degrees at ff_hot, 39 with the inner wiring), and its I R drop puts the output
       pfet of a 1.4 V winner at ss_cold in triode (0.30 V of Vsd against a
       saturation voltage of 0.20 to 0.25 V).
     - serious
     - A headroom row on the output pfet's Vsd at every corner, 50 mV over its
       saturation voltage, and a means of lowering offset only where the loop bench
       with the inner wiring still passes. No mirror is degenerated. The offset came
       down with a wider pair, a pfet branch at twice the pair current, a larger
       buffer and a longer buffer sink.
     - decide prints output_pfet_vsd_v, project rows output_pfet_*; loop bench;
       project row offset_tight; make offset-budget
   * - T4
     - A shorter compete window defeats the 15 mV row. The decision time against
       separation follows about 0.354 + 17.8/dV us (dV in mV), and the worst of 30
       samples at 15 mV meets about 5 mV with 3.5 mV of offset per cell, so a 0.7 us
       window latches two hot bits in a quarter to a third of the samples.
     - serious
     - The window is sized from the slower of the 30 mV decision at the slowest
       crossing and the slowest sample of the 15 mV mismatch run at tt, and stays
       1.4 us until both are shown. decide prints t_resolve_us, a decision time that
       does not stop at the window.
     - decide at every corner; the 30-sample run of resolution_15mv with
       t_resolve_us; make crossings; doc/runs.rst
   * - T5
     - Two references in a cascade give an offset that no bench applies. With one core
       at 1.1 uA and the other at 0.9 uA, both inside the range, each buffer sink follows
       its own reference and one core's buffer levels move 6 to 11 mV at the input against
       the other's. A 30 mV winner then competes at 19 to 24 mV against the other core's
       runner-up and at ss_cold decides in 1.41 to 1.66 us, past the capture. signoff sets
       one iref_ua per corner, so both cores of every run would be equal.
     - serious
     - Both ibias pins are fed from one reference through a two-output mirror whose ratio
       error the datasheet states (5 %, about 2 mV at the input). The benches build that
       mirror (bench_reference_pair) and give either core the larger share through the
       at-value split (1 and -1).
     - cascade_function and cascade_decision at every corner with split 1 and -1;
       cascade_model and cascade_loop with split 1; ``make cascade-record``
   * - T6
     - The cascade's rows would more than double CI. A system run takes 11 to 12 minutes
       of one core, and six two-core system runs with 30 two-core offset runs add about
       21,800 core-seconds against about 11,000 for the whole of the specification's rows.
     - minor
     - One run of each cascade bench was timed before it was committed. CI holds the
       function with the sequencer at every corner with the winner in one core and the
       runner-up 30 mV below it in the other, and the decision time, headroom, loop and
       model rows. The other winner placement, both ends of the score range on the system
       bench, the mode changes and the offset of one cell against the fifteen others are
       make targets run outside CI, with their results recorded.
     - ``make cascade-record`` and ``make cascade-offset``; bench times and the CI time
       in doc/runs.rst
   * - T7
     - Three rows overstated their runs: the loop bench omits the drawn OTA's dp and dn
       junctions, phase_current holds for staggered scores only, resolution_15mv's
       winner sat on channel 0.
     - serious
     - Each row names its bench and pattern.
     - README.md, doc/datasheet.md

Fourth round
------------

The offset and speed step was read again on its clean-clone CI run, with held-out
decide cases, the back-to-back and abort run, both supply splits and the system bench
with eight equal scores at every corner. That last run broke the specification's
active-current limit at tt, and the plan for the current was then read against the
rows that bound it. The cases below were worked into the benches and the circuit, or
into the plan of the cascade where they belong to it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U0
     - The current was judged on staggered scores alone. With eight equal scores at
       1.15 V the system bench read 63.9 uA at tt over one decision against 60 uA
       (compete 83.1 uA), and crowds of seven 30 mV under the winner read 57 to 60 uA.
       An OTA near balance carries about three times its tail, and a tie has eight.
     - serious
     - The limit holds for every score pattern inside 0.9 to 1.4 V. Two of the three
       tail units are switched out from power-up until sampling ends, and the bias's
       vbp leg is doubled so that the bias still settles in time (doc/failures.rst,
       Active current of a tie of eight).
     - project rows active_current_tie (vwin 0.9, 1.15, 1.4) and active_current_crowd
       (vwin 0.9, 1.4) on the decide bench; ``make tie8-current``; ``make
       current-table``; the planted fault ota_tail_switch_at_pu_b
   * - U1
     - The OTA's full current can't fall far: model_decision bounds the model's
       decision at 0.6 us, about 9 % above its figure, and the compact layout won't
       buy it back, because most of the tail's wiring is the pair's own well.
     - serious
     - Levers in order: the tails through boost, settle and sampling first, then the
       standing currents, and the OTA's ratio by at most 8 % last. The first lever
       left the OTA's current in compete as it was, so the others were not needed.
     - model_decision, decision_worst, loop_stability, offset_tight and the headroom
       rows, all run on the changed circuit
   * - U2
     - Five system runs would crowd CI: a system run takes about nine minutes against
       about one for a decide run.
     - serious
     - The pattern rows sit on the decide bench, whose mean is read over the
       sequencer's powered interval, from the core's power-up to the end of latch.
     - tests/test_measure.py (supply_means); ``make tie8-current`` against the decide
       bench's tie in doc/runs.rst; the CI time in doc/runs.rst
   * - U3
     - In a cascade both vcom sinks run through the winner's Mf, which raises g[win]
       about 32 mV and leaves a 1.4 V winner's output pfet about 0.246 V at ss_cold
       against its 0.25 V bound, and costs about 3 degrees at ff_hot.
     - serious
     - Nothing was taken from the vcom sink in this step. The cascade's decide bench
       holds the headroom rows and its loop bench the joining wire. Its first run left
       the output pfet at 0.245 V at ss_cold, so the buffer Mb was lengthened, which
       lowers vb and g by about 20 mV (doc/failures.rst).
     - cascade_decide with the rows cascade_winner_tail_*, cascade_output_pfet_* and
       cascade_runnerup_sink_*; cascade_loop at every corner
   * - U4
     - In a cascade the macro holding every contender supplies the other's vcom sink,
       about 7 uA above its single-use current.
     - minor
     - The cascade's benches read each core's VDDA apart, and the datasheet gives the
       figure with every contender in one core.
     - cascade and cascade_decide (i_active_a_ua, i_active_b_ua); ``make cascade-record``
   * - U5
     - A cut in the OTA's current would slow the 15 mV slide past the 1.4 us window.
     - minor
     - The window stays at 14 cycles. The OTA's current in compete is unchanged, and
       resolution_15mv stays a missed stretch row with its figure recorded.
     - resolution_15mv's 30-sample run in CI; doc/runs.rst; doc/failures.rst

Kit devices
-----------

The specification names nfet_01v8, pfet_01v8 and cap_mim_m3_1. The OTA's compensation
zero also uses one res_high_po resistor (Rcomp, 0.35 by 48 um, about 48 kohm). A MOS
device in triode at g would serve as that resistor only with a resistance that follows
the gate overdrive, and g sits at the winner's score, anywhere from 0.9 to 1.4 V, so
the zero would move by two to four times across the score range. No other resistor is
used. The datasheet lists every kit device of the macro.

A ``.noise`` run of that resistor alone at tt (ngspice, 1 kHz to 1 MHz, no KLU) gave
28.40 uV integrated at its terminals, which is the thermal noise of 48.7 kohm at 27 C
over that band to the last digit shown, so the kit's model makes thermal noise, with no
flicker noise that shows in that band. That run is not one of the project's benches.
