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

The figures below come from one run of ``.ci/run`` on a fresh clone of commit 706a03a,
with an empty HOME, on 8 cores that were shared for part of the run with the crossing
runs and the long power-down run below. It ran ``make test``: 80 pytest cases and 394
sequencer checks passed. ``signoff run signoff/bagwin_array.toml`` ended SIGNOFF PASS
(DRC, LVS with 304 devices and 27 ports, extraction with 4638 fF of wiring,
array_winner_30mv correct at all six points, and the layout fault caught by LVS).
``signoff run signoff/bagwin.toml`` ended SIGNOFF OPEN: every built row was met, and the
seven items that failed are the model, sequencer and flow rows in signoff/pending. The
circuit fault failed decision_time as it must. The whole script took 42 minutes, its
spec group 38 minutes.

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

Times of one run of each bench in the whole sign-off run above, with every core busy.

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
