Runs
====

Figures in the README and here come from the extracted array unless a line says
otherwise: layout/bagwin_array.tcl draws bagwin_array from the leaf netlists, signoff
extracts it with its wiring capacitance, and the benches simulate that netlist with
bias and ctrl from their schematics. The loop bench is the exception. It builds the
winner from the leaves and loads it with the wiring that it reads from the extracted
array.

Whole sign-off run
------------------

The figures below come from one run of ``.ci/run`` on a fresh clone of commit c1876d1,
with an empty HOME, on 8 cores. It ran ``make test``: 196 pytest cases and 394 sequencer
checks passed. ``signoff run signoff/bagwin_array.toml`` ended SIGNOFF PASS (DRC, LVS,
extraction, array_winner_30mv correct at all six points, and the layout fault caught by
LVS). ``signoff run signoff/bagwin.toml`` ended SIGNOFF FAIL on one bench alone. The
sequencer bench wrote the absolute path of its co-simulation image into its deck, and
ngspice lowercased it, so d_cosim could not open the image under the clone's folder,
whose name has capitals. Without a figure from the clean tree, its planted logic fault
could catch nothing and failed too. Every other row was met, both circuit faults failed
their rows, and the figures of every circuit bench are those of the earlier run of commit
706a03a to the last digit. The whole script took 24 minutes, its spec group 21 minutes,
with the KLU solver that every simulation now uses.

The bench now copies the image into its run folder. ``signoff sim`` of the mended bench
on the same tree, under a folder whose name has capitals, gave 166 checks and no
failure.

The next run of ``.ci/run``, on a fresh clone of commit 71739f7 with the mended bench,
ended SIGNOFF PASS on both configurations in 26 minutes (spec group 23 minutes, faults
2 minutes). Every figure equalled that of the run above, the sequencer bench gave no
failure in 166 checks, and all four planted faults were caught: the OTA compensation
fault by decision_time, the tail fault by model_decision, the layout fault by LVS and
the logic fault by sequencer_bench. The two stretch rows were missed as before and gate
nothing.

.. list-table:: Per-corner figures of that run
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: correct, t_wake_us, t_decide_us
     - 1, 3.271, 0.733
     - 1, 3.271, 0.923
     - 1, 3.271, 0.602
   * - system: i_active_ua, i_phase_max_ua (compete)
     - 40.3, 53.3
     - 34.0, 46.6
     - 47.4, 61.1
   * - system: i_boost, i_settle, i_sample, i_hold (uA)
     - 21.6, 27.4, 27.6, 34.4
     - 12.2, 22.5, 23.9, 30.3
     - 32.7, 32.6, 31.7, 38.9
   * - system: i_down_na, i_down_end_na
     - 0.324, 0.306
     - 0.271, 0.253
     - 0.950, 0.932
   * - decide, vwin 0.9: t_decide_us, runner-up sink Vds (V)
     - 0.544, 0.223
     - 0.695, 0.202
     - 0.448, 0.249
   * - decide, vwin 1.4: t_decide_us, winner tail Vsd (V)
     - 0.947, 0.267
     - 1.218, 0.123
     - 0.780, 0.439
   * - decide: vcom_overshoot_pct at vwin 0.9, 1.4
     - 8.0, 9.1
     - 3.5, 4.0
     - 12.6, 14.7
   * - loop: phase_margin_deg at vwin 0.9, 1.4
     - 61.0, 61.5
     - 64.7, 67.0
     - 56.7, 55.7
   * - bias: t_settle_us
     - 0.484
     - 0.639
     - 0.635

Every decision was correct. The offset run gave a sigma of 5.36 mV at vrest 0.9 and
5.25 mV at vrest 1.4, each over 30 fixed-seed mismatch samples at tt, with means of 4.5
and 2.9 mV, against the 6 mV limit. The stretch row resolution_15mv was correct in 19
of 30 samples and decision_time_fast read 0.95 us, so both stretch rows are missed. The
phase_current row is held at tt, where compete is the largest phase at 53.3 uA. At
ff_hot compete reaches 61.1 uA, which no row bounds.

The loop bench loaded the winner with 237 fF on vcom, 184 fF on vbn, 117 fF on vbp,
57 fF on g and 31 fF on vb, read from the extracted array.

Offset on the schematic and on the drawn array
-----------------------------------------------

Outside CI, the offset row at vrest 0.9 gave 5.70 mV on the schematic of commit b376822
and 4.19 mV on its extracted array (30 samples each). The circuit changed after that
only in its power-down holds, the order of one stack in bagwin_ctrl and the layout that
follows them, and CI's 5.36 mV above is for the final circuit. With 30
samples the estimate of sigma itself spreads by about 13 %.

Headroom bounds
---------------

The project rows on the winner's tail and the runner-up's buffer sink take each
device's saturation voltage from an operating point of the winner loop (the loop
bench's circuit on the schematic, one 1.4 V winner and seven losers 30 mV apart, and
one 0.9 V winner for the sink). The runner-up's sink is a stack of two nfets, whose
saturation voltage is taken as the bottom device's Vds plus the top device's Vdsat.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail Vdsat (mV)
     - tail bound (V)
     - sink stack saturation (mV)
     - sink bound (V)
   * - ss_cold
     - 70
     - 0.12
     - 119
     - 0.17
   * - tt
     - 76
     - 0.13
     - 133
     - 0.185
   * - ff_hot
     - 86
     - 0.14
     - 152
     - 0.205

The tail bound at ss_cold is met by 2.5 mV on the extracted array, so it has little
room left.

Power-down record
-----------------

The system bench cannot hold power-down for 100 us: with the sequencer clocked in
d_cosim the run had not finished after 60 minutes, and signoff stopped it. The record
was therefore made with ``make powerdown-record`` (benches/powerdown.sp in
benches/crossings/crossings.toml, commit 706a03a's circuit), which runs the same
extracted array, bias and ctrl through one decision from bench-timed controls and then
holds pu low for 105 us. VDDA's current at ff_hot, each mean over 0.5 us from the given
time after pu falls:

.. list-table::
   :header-rows: 1

   * - After entry
     - 5 us
     - 10 us
     - 50 us
     - 100 us
   * - i_down (nA)
     - 0.941
     - 0.921
     - 0.906
     - 0.903

The array draws 0.84 nA of it. CI's reading at ff_hot, 0.950 nA 5 us after entry, is
5 % above the current at 100 us, inside the 10 % that the reading's two windows are held
to.

Bench times
-----------

Times of one run of each bench in the whole sign-off run of commit 706a03a, with every
core busy and the sparse solver that ngspice uses by default. With KLU, one offset run
at tt took 64 s against 85 s and one decide run 41 s against 43 s, alone on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
   * - system
     - 3
     - 656 to 715 s
   * - decide
     - 36 (6 corners and points, 30 mismatch samples of the stretch row)
     - 58 to 77 s
   * - offset
     - 60 (30 samples at each vrest)
     - 158 to 308 s, median 224 s
   * - loop
     - 6
     - 7 to 10 s
   * - bias
     - 3
     - about 60 s
   * - reset
     - 1
     - under 1 s

Each offset point needs gmin stepping, so the offset bench finds the trip by bisection
in ten operating points and one two-point sweep.
Crossing runs
-------------

``make crossings`` runs the bias, loop and decide benches at the crossings of the
specification's ranges, and the system bench with VDDA and VDDD 0.2 V apart, from
benches/crossings/crossings.toml. It is not part of CI. Its last run was made on commit
706a03a, on the extracted array with bias and ctrl from the schematic. The reference
current was 0.9 uA at the ss crossings and 1.1 uA at the ff crossings.

.. list-table:: Extracted array at the crossings (vwin 0.9, then 1.4)
   :header-rows: 1

   * - Crossing
     - bias t_settle_us
     - loop phase_margin_deg
     - decide t_decide_us
     - runner-up sink Vds, winner tail Vsd (V)
   * - ss, 0 C, 1.7 V
     - 0.642
     - 60.9, 62.9
     - 0.667, 1.154
     - 0.202, 0.122
   * - ss, 70 C, 1.7 V, high R and C
     - 0.723
     - 65.7, 67.0
     - 0.698, 1.230
     - 0.236, 0.237
   * - ff, 70 C, 1.7 V
     - 0.633
     - 59.7, 61.3
     - 0.530, 0.935
     - 0.250, 0.246
   * - ff, 70 C, 1.9 V, high R and C
     - 0.637
     - 59.7, 58.4
     - 0.483, 0.876
     - 0.249, 0.439
   * - ss, 0 C, 1.7 V, low R and C
     - 0.642
     - 55.4, 57.2
     - 0.641, 1.094
     - 0.203, 0.122

Every decision was correct. The decision at ss, 70 C and 1.7 V with high resistors and
capacitors took 1.230 us against the project's 1.2 us bound for that case, so that bound
is missed and stands in signoff/pending (doc/failures.rst has the three attempts). The
limit of 1.5 us is met at every crossing.

.. list-table:: System bench with the supplies apart, tt, 27 C
   :header-rows: 1

   * - Figure
     - VDDA 1.9 V, VDDD 1.7 V
     - VDDA 1.7 V, VDDD 1.9 V
   * - correct, t_wake_us, t_decide_us
     - 1, 3.271, 0.691
     - 1, 3.271, 0.784
   * - i_active_ua, i_phase_max_ua (compete)
     - 40.7, 54.2
     - 39.0, 52.5
   * - i_down_na, i_down_end_na
     - 0.362, 0.344
     - 0.296, 0.278

Model fit
---------

The model bench (model/bench.py) fits bagwin_wta from block benches on the leaf cells,
loaded with the wiring that it reads from the extracted array, and then runs the model
and the transistors on the decide bench's stimulus at vwin 1.4. Its run at tt with
``signoff sim`` on the tree of commit c1876d1 gave a model decision of 0.915 us against
0.947 us on the extracted array, an error of 3.35 %. The model's defaults in
model/bagwin_wta.va are this fit.

.. list-table:: Fitted parameters at tt
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - sample_resistance
     - 2.78 kohm
     - mf_current
     - 28.4 uA
   * - hold_capacitance
     - 217 fF
     - mf_threshold
     - 0.622 V
   * - buffer_gain
     - 0.833
     - mf_slope, mf_body
     - 1.37, 1.19
   * - buffer_shift
     - 0.507 V
     - sink_current
     - 8.00 uA
   * - ota_full_current
     - 5.58 uA
     - sink_width
     - 82 mV
   * - ota_slope
     - 119 mV
     - com_capacitance
     - 738 fF
   * - ota_centre
     - 0.27 mV
     - squarer_threshold
     - 0.458 V
   * - ota_delay, ota_rise
     - 113 ns, 15 ns
     - squarer_current
     - 172 nA
   * - g_capacitance
     - 146 fF
     - squarer_capacitance
     - 66 fF
   * - comp_resistance, comp_capacitance
     - 38.3 kohm, 503 fF
     - bias_time
     - 217 ns
   * - clamp_resistance
     - 5.10 kohm
     - active_current
     - 50.2 uA

The model's decision at vwin 0.9, which no row holds, was 0.575 us against the
transistors' 0.544 us in the whole sign-off run above.

With the planted tail fault (Mtail2 drawn with L=5, the layout rebuilt from it), the fit
gave an OTA full current of 3.82 uA, the model decided in 1.251 us and the transistors in
1.306 us. model_agreement still held at 4.24 %, and the project row model_decision (at
most 1.0 us) failed, as it must.

Decision time against separation
--------------------------------

``make plots`` ran the decide bench at tt with vwin 1.4 over separations of 5 to 40 mV,
with no mismatch, and the model with its tt defaults on the same stimulus (tree of commit
c1876d1). Below 20 mV neither resolved within the 1.4 us window. At 15 mV the runner-up
was still hot at the end of the window and fell 0.5 us later.

.. list-table::
   :header-rows: 1

   * - Separation (mV)
     - 15
     - 20
     - 25
     - 30
     - 40
   * - Extracted array (us)
     - not resolved
     - 1.246
     - 1.066
     - 0.947
     - 0.800
   * - Model (us)
     - not resolved
     - 1.202
     - 1.030
     - 0.915
     - 0.767

Resolution sweep
----------------

``make resolution`` ran the model over separations of 2 to 40 mV with the winner at
1.15 V and 100 draws of Gaussian offsets per separation (seed 1, the same draws at every
separation), with a sigma of 5.36 mV per cell from the offset row at vrest 0.9 of the CI
run of commit 706a03a. It used the model of commit c1876d1 and took 17 minutes on two
cores.

.. list-table:: Probability of a correct decision (model)
   :header-rows: 1

   * - Separation (mV)
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 15
     - 20
     - 25
     - 30
     - 40
   * - Correct of 100
     - 0
     - 5
     - 8
     - 22
     - 34
     - 46
     - 70
     - 95
     - 99
     - 100
     - 100

At 15 mV the model is right in 70 % of draws, and the transistors were right in 19 of
30 mismatch samples (63 %) in the stretch row resolution_15mv. The decision is lost
below 20 mV mostly because the runner-up is still falling at the end of the window, not
because of the offset alone.

Sequencer bench
---------------

The sequencer bench (benches/sequencer.py) runs bagwin_seq in d_cosim around the model,
driven through kit buffers and loaded by kit flip-flops, in two decks. Its run with
``signoff sim`` on the tree of commit c1876d1 made 166 checks over 17 decisions with no
failure, in 74 s.

.. list-table::
   :header-rows: 1

   * - Case
     - Decisions
     - Result
   * - staggered, winner on each channel in turn
     - 8
     - one-hot on every channel, done 3.27 us after pu
   * - exact tie, channels 2 and 5
     - 1
     - code 00100100, tie 1
   * - near tie, channel 5 2 mV below channel 6
     - 1
     - code 01100000, tie 1
   * - pu falls in compete
     - 2
     - code kept, done low, core powered down at once
   * - clock stopped while pu falls
     - 3
     - done and the analog controls clear without a clock, next decision right
   * - back to back, winner moving
     - 2
     - 00000100, then 00100000

The planted logic fault (the analog controls no longer gated by pu) gave 4 failures, in
the cases where pu falls in compete and where the clock stops. The reset test does not
catch it, and the Icarus bench ``make seq-test`` does.

OpenROAD flow
-------------

``make flow`` (flow/run.py) runs the stock OpenROAD flow on bagwin_seq with
sky130_fd_sc_hd at 10 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries and a 5 % derate. Its run on the tree of commit c1876d1 took 2 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup slack, slow and fast
     - 8.79 ns, 9.59 ns
   * - hold slack, slow and fast
     - 0.367 ns, 0.095 ns

Setup at both corners is set by pu to ana_pu against its own path bound. Hold at the fast
corner is the removal check of the reset synchroniser's output into the phase register.
