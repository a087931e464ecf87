Runs
====

Figures in the README and here come from the extracted array unless a line says
otherwise: layout/bagwin_array.tcl draws bagwin_array from the leaf netlists, signoff
extracts it with its wiring capacitance, and the benches simulate that netlist with
bias and ctrl from their schematics. The loop bench is the exception. It builds the
winner from the leaves and loads every net of it, the OTA's inner nets among them, with
the wiring that it reads from the extracted array.

Cascade and the longer buffer
-----------------------------

The README and the datasheet give the figures of one ``make signoff`` in the work tree of
commit f0e17c6, which added the cascade of two cores and lengthened the buffer Mb from
3/10 to 3/15 (doc/failures.rst, Output pfet of a cascade winner at ss_cold). It ran on 8
cores that also carried a 3-core offset run of another checkout, and took 35 min 44 s:
SIGNOFF PASS on signoff/bagwin_array.toml (area 54,955 um2), on signoff/bagwin_core.toml
(65,344 um2, 5.12 pF of extracted wiring) and on signoff/bagwin.toml, where all 53 rows
were met but the stretch row decision_time_fast (0.557 us) and all five faults were
caught. The spec group took 1800 s and its faults 210 s. The tail fault moved the
model's decision to 0.776 us, the tail-switch fault raised the tie of eight to 61.15 uA,
the pu-gate fault gave 4 sequencer failures and the eight-bit rank fault 13 failures of
the sixteen-channel sequencer bench.

.. list-table:: Per-corner figures of the run of commit f0e17c6 (whole extracted core)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: t_wake_us, t_decide_us
     - 3.271, 0.428
     - 3.271, 0.531
     - 3.271, 0.353
   * - system: i_active_ua, e_decision_pj
     - 42.9, 239
     - 36.5, 192
     - 50.2, 295
   * - system: i_boost, i_settle, i_sample, i_hold, i_compete (uA)
     - 19.9, 28.8, 25.5, 47.3, 57.9
     - 12.8, 23.9, 22.9, 42.3, 50.2
     - 29.3, 33.8, 28.4, 52.5, 66.8
   * - system: i_down_na
     - 1.019
     - 0.779
     - 1.718
   * - decide: t_decide_us at vwin 0.9, 1.4
     - 0.304, 0.557
     - 0.380, 0.699
     - 0.256, 0.462
   * - decide: vcom_overshoot_pct at vwin 0.9, 1.4
     - 7.2, 9.0
     - 4.5, 5.6
     - 11.9, 15.3
   * - loop: phase_margin_deg at vwin 0.9, 1.4
     - 58.1, 58.6
     - 61.9, 64.8
     - 53.3, 52.2
   * - bias: t_settle_us
     - 0.838
     - 0.899
     - 0.844
   * - cascade: t_decide_us, split -1 and 1
     - 0.542, 0.610
     - 0.689, 0.768
     - 0.445, 0.510
   * - cascade: i_active_a_ua, i_active_b_ua, split 1
     - 46.1, 30.5
     - 39.4, 25.5
     - 53.4, 36.4
   * - cascade: i_compete_a_ua, i_compete_b_ua, split 1
     - 61.0, 36.9
     - 53.1, 31.5
     - 69.8, 43.2
   * - cascade_decide: t_decide_us at vwin 0.9, split -1 and 1
     - 0.300, 0.338
     - 0.378, 0.418
     - 0.250, 0.287
   * - cascade_decide: t_decide_us at vwin 1.4, split -1 and 1
     - 0.542, 0.610
     - 0.689, 0.768
     - 0.445, 0.510
   * - cascade_decide: winner's tail and output pfet Vsd at vwin 1.4 (V), worst split
     - 0.323, 0.369
     - 0.174, 0.266
     - 0.497, 0.472
   * - cascade_decide: runner-up's sink Vds at vwin 0.9 (V), worst split
     - 0.217
     - 0.198
     - 0.242
   * - cascade_decide: vcom_overshoot_pct at vwin 0.9, 1.4, split 1
     - 8.4, 10.5
     - 4.1, 5.4
     - 13.3, 17.2
   * - cascade_loop: phase_margin_deg at vwin 0.9, 1.4
     - 55.4, 56.4
     - 59.6, 63.5
     - 50.5, 49.8

One run of ``.ci/run`` on a fresh clone of commit e7d0722, with an empty HOME, on 8 cores
with nothing else running, took 24 min 0 s. Since f0e17c6 only the docs, the list of open
items and the line of the Makefile that prints it had changed. It ran ``make test``: 449
pytest cases passed, 394 sequencer checks at eight channels and 501 at sixteen, and
``signoff run`` ended SIGNOFF PASS on all three configurations with every figure equal to
the run above, the spec group of signoff/bagwin.toml in 1088 s and its faults in 176 s.

Every decision was correct, on one core and on two. The winner's core of a cascade
takes the larger share of the reference with split 1, which lowers its buffer levels
against the other core's and slows the decision by 11 to 15 %: the slowest cascade
decision is 0.768 us at ss_cold with a 1.4 V winner, against 0.699 us for one core. In
a cascade the winner's core supplies the other core's vcom sink through its Mf, so it
draws 61.0 uA in compete at tt against 57.9 uA for one core, while the other core draws
36.9 uA, and over a decision the two draw 46.1 and 30.5 uA. The cascade costs the loop
2.3 degrees at ff_hot (49.8 against 52.2).

The offset run gave 3.70 mV at vrest 0.9 and 3.69 mV at vrest 1.4, against 2.76 and
2.74 mV on commit aee3e80 and the project's 4 mV. ``make offset-budget`` on this commit
gave 3.311 mV at vwin 0.9 and 3.265 mV at vwin 1.4 against the highest of seven, within
0.01 mV of the budget of commit cabcbce; the buffer group fell from 1.044 to 1.030 mV
with Mb's larger area. The longer Mb changed the drawn cell, and the extracted core lists
its devices in another order, so each fixed seed now lands on other draws. The budget did
not move, so the 34 % rise of the 30-sample figure comes from the draws. That is about two
and a half times the 13 % to which 30 samples estimate a sigma, an unlucky set but not an
impossible one, and offset_tight keeps 7 % of margin on it. resolution_15mv was right in all
30 samples, the slowest resolving 1.182 us after compete. The model decided in 0.568 us
against the transistors' 0.557 us (2.09 %), and in the cascade in 0.592 us against
0.610 us (2.95 %). model_decision keeps 5.3 % of margin, against 2.2 % before.

Outside CI on the same commit, ``make cascade-record`` took 41 min 38 s on 3 cores and
``make cascade-offset`` 21 min 35 s on 3 others, at the same time.

.. list-table:: Cascade system bench with the winner in core b (make cascade-record), t_decide_us
   :header-rows: 1

   * - vwin, split
     - tt
     - ss_cold
     - ff_hot
   * - 0.9, -1 and 1
     - 0.338, 0.300
     - 0.418, 0.378
     - 0.287, 0.251
   * - 1.4, -1 and 1
     - 0.610, 0.542
     - 0.768, 0.689
     - 0.510, 0.445

With the winner in core a at vwin 0.9 the times are those of the winner in core b with
the split reversed: 0.300 and 0.338 us at tt, 0.378 and 0.418 us at ss_cold, 0.251 and
0.287 us at ff_hot for split -1 and 1. With every contender in core a at vwin 1.15 the
cores drew 45.9 and 48.5 uA (split -1) and 46.8 and 47.9 uA (split 1) at tt, 39.4 and
40.9, 40.2 and 40.4 uA at ss_cold, 53.3 and 56.9, 54.4 and 56.3 uA at ff_hot, and core a
drew 67.1 to 68.5 uA in compete at tt. With pu falling in the second compete the first
code was kept at every corner and vcom was at VSSA at the end of the run. With core b
left powered down core a drew 591 uA and decided in 0.901 us.

The 30 samples of ``make cascade-offset`` ranged from -2.97 to 14.22 mV, mean 5.11 mV,
sigma 4.27 mV; six read 10 mV or more (doc/failures.rst).

Single runs timed before the cascade benches were committed, at tt on a machine with a
few other runs: one cascade_decide run took 70 s, one cascade system run 223 s and one
sample of the cascade offset bench 128 s, against about 40 s for a decide run and 240 s
for a system run of one core.

Whole sign-off run
------------------

The README and the datasheet give the figures of one run of ``.ci/run`` on a fresh clone
of commit aee3e80, with an empty HOME, on 8 cores with nothing else running. From this
commit on, every bench of signoff/bagwin.toml simulates the whole drawn core, extracted
with its wiring, and the loop and model benches read the core's wiring. It ran ``make
test``: 338 pytest cases and 394 sequencer checks passed, and ``signoff run`` ended
SIGNOFF PASS on all three configurations, every row met but the stretch row
decision_time_fast and every fault caught: the compensation fault left no valid code in
the window at tt and ss_cold with a 1.4 V winner, the tail fault moved the model's
decision to 0.786 us, the tail-switch fault raised the tie of eight to 61.66 uA at
0.9 V, and the logic fault gave 4 sequencer failures. The whole script took 18 min 11 s,
the spec group of signoff/bagwin.toml 796 s and its faults 140 s. On the extracted core
one decide run took 27 to 47 s (median 37 s, 41 runs), one offset run 27 to 95 s
(median 58 s, 60 runs) and one system run 229 to 265 s, against 17 to 35 s, 22 to
90 s and 177 to 200 s on the extracted array in the run of commit cabcbce.

.. list-table:: Per-corner figures of the run of commit aee3e80 (whole extracted core)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: t_wake_us, t_decide_us
     - 3.271, 0.425
     - 3.271, 0.531
     - 3.271, 0.346
   * - system: i_active_ua, e_decision_pj
     - 42.5, 237
     - 36.3, 191
     - 49.7, 293
   * - system: i_boost, i_settle, i_sample, i_hold, i_compete (uA)
     - 20.0, 28.9, 26.1, 46.7, 57.1
     - 12.8, 24.1, 23.6, 41.6, 49.6
     - 29.4, 33.8, 29.2, 52.1, 65.7
   * - system: i_down_na
     - 1.006
     - 0.757
     - 1.706
   * - decide: t_decide_us at vwin 0.9, 1.4
     - 0.306, 0.547
     - 0.381, 0.694
     - 0.257, 0.451
   * - decide: vcom_overshoot_pct at vwin 0.9, 1.4
     - 10.1, 10.5
     - 8.5, 7.7
     - 14.7, 16.3
   * - loop: phase_margin_deg at vwin 0.9, 1.4
     - 58.9, 59.7
     - 62.4, 65.4
     - 54.2, 53.7
   * - bias: t_settle_us
     - 0.800
     - 0.836
     - 0.818

The offset run gave 2.76 mV at vrest 0.9 and 2.74 mV at vrest 1.4 over 30 samples at tt,
under the 3 mV aim for the first time. resolution_15mv was right in all 30 samples, the
slowest resolving 1.249 us after compete. The model decided in 0.587 us against the
transistors' 0.547 us (7.24 %), which leaves model_decision 2.2 % under its 0.6 us, the
thinnest margin of any row. The tie of eight reads 57.51, 56.63 and 55.55 uA at vwin
0.9, 1.15 and 1.4 V and the crowd 52.76 and 50.62 uA. The bias bench now reads one tail
through a kit copy of its unit on the extracted core (doc/failures.rst, Bias bench on
the extracted core).

Sign-off run of commit 63439b4
------------------------------

One run of ``.ci/run`` on a fresh clone
of commit 63439b4, with an empty HOME, on 8 cores that also ran other benches of the
project at the same time. It is the circuit of commit cabcbce below with the compact cell
in the array and the whole core drawn. It ran ``make test``: 330 pytest cases and 394
sequencer checks passed. ``signoff run`` ended SIGNOFF PASS on signoff/bagwin_array.toml
(area 49,868 um2), on signoff/bagwin_core.toml (DRC, LVS, extraction and the LEF check
of the whole core, 60,167 um2, core_winner_30mv correct at every corner, its layout fault
caught by LVS) and on signoff/bagwin.toml, where every row was met but the stretch row
decision_time_fast (0.542 us) and the four faults were caught (the tail-switch fault
gave 61.85 uA for the tie at 0.9 V, the tail fault a model decision of 0.785 us). The
whole script took 24 min 40 s.

.. list-table:: Per-corner figures of the run of commit 63439b4
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: t_wake_us, t_decide_us
     - 3.271, 0.424
     - 3.271, 0.525
     - 3.271, 0.352
   * - system: i_active_ua, e_decision_pj
     - 42.8, 239
     - 36.4, 192
     - 49.9, 294
   * - system: i_boost, i_settle, i_sample, i_hold, i_compete (uA)
     - 20.8, 28.8, 26.1, 45.1, 57.5
     - 13.7, 24.1, 23.4, 40.1, 49.7
     - 30.3, 33.4, 29.2, 50.6, 66.1
   * - system: i_down_na
     - 0.930
     - 0.645
     - 1.607
   * - decide: t_decide_us at vwin 0.9, 1.4
     - 0.306, 0.542
     - 0.385, 0.687
     - 0.256, 0.447
   * - decide: vcom_overshoot_pct at vwin 0.9, 1.4
     - 10.4, 10.2
     - 8.6, 7.5
     - 15.1, 16.0
   * - loop: phase_margin_deg at vwin 0.9, 1.4
     - 58.8, 59.6
     - 62.3, 65.3
     - 54.1, 53.6
   * - bias: t_settle_us
     - 0.799
     - 0.814
     - 0.808

The offset run gave 3.29 mV at vrest 0.9 and 3.28 mV at vrest 1.4. resolution_15mv was
right in all 30 samples, the slowest resolving 1.114 us after compete, so the stretch
row is met for the first time. The model decided in 0.584 us against the transistors'
0.542 us (7.73 %), which leaves model_decision 2.7 % under its 0.6 us. The vcom
overshoot is larger than with the long cell (doc/failures.rst, Compact cell); no row
bounds it. Every bench of that run simulated the extracted array with bias and ctrl from their
schematics; only core_winner_30mv ran on the whole drawn core.

Sign-off run of commit cabcbce
------------------------------

The figures below come from one run of ``.ci/run`` on a fresh clone of commit cabcbce,
with an empty HOME, on 8 cores with nothing else running. It ran ``make test``: 330
pytest cases and 394 sequencer checks passed. ``signoff run signoff/bagwin_array.toml``
ended SIGNOFF PASS (DRC, LVS, extraction, array_winner_30mv correct at all six points,
and the layout fault caught by LVS), and so did ``signoff run signoff/bagwin.toml``:
every row met but the two stretch rows, which gate nothing, and all four circuit and
logic faults caught. The compensation fault (Ccomp four times its area) left no valid
code inside the window at tt and ss_cold with a 1.4 V winner (the right code came 1.597
and 1.993 us after compete), so decision_worst failed. The tail fault (Mtail2 at L=5)
moved the model's own decision to 0.762 us, so model_decision failed. The tail-switch
fault (Mtsw0's gate on pu_b) raised the tie of eight to 61.57 uA at 0.9 V and 60.46 uA
at 1.15 V, so active_current_tie failed, and the logic fault gave 4 sequencer failures.
The whole script took 12 min 52 s, its spec group 608 s and the faults 88 s.

.. list-table:: Per-corner figures of that run
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: correct, t_wake_us, t_decide_us
     - 1, 3.271, 0.433
     - 1, 3.271, 0.527
     - 1, 3.271, 0.365
   * - system: i_active_ua, e_decision_pj
     - 42.6, 238
     - 36.3, 191
     - 49.8, 294
   * - system: i_boost, i_settle, i_sample, i_hold, i_compete (uA)
     - 19.8, 27.6, 26.1, 47.5, 57.9
     - 12.7, 23.1, 23.6, 42.4, 49.9
     - 29.0, 32.5, 29.1, 53.2, 66.5
   * - system: i_down_na, i_down_end_na
     - 1.071, 0.755
     - 0.699, 0.528
     - 1.798, 1.470
   * - decide, vwin 0.9: t_decide_us, runner-up sink Vds (V)
     - 0.300, 0.244
     - 0.371, 0.222
     - 0.257, 0.274
   * - decide, vwin 1.4: t_decide_us, tail Vsd, output pfet Vsd (V)
     - 0.572, 0.300, 0.376
     - 0.715, 0.154, 0.273
     - 0.478, 0.471, 0.479
   * - decide: vcom_overshoot_pct at vwin 0.9, 1.4
     - 3.2, 4.3
     - 3.3, 3.4
     - 2.5, 3.8
   * - loop: phase_margin_deg at vwin 0.9, 1.4
     - 57.0, 57.7
     - 61.3, 63.9
     - 52.0, 51.2
   * - bias: t_settle_us
     - 0.839
     - 0.952
     - 0.834

Every decision was correct. The offset run gave a sigma of 3.39 mV at vrest 0.9 and
3.33 mV at vrest 1.4, each over 30 fixed-seed mismatch samples at tt, against the
specification's 6 mV and the project's 4 mV (offset_tight). The run of commit 6f68ce0
gave 3.05 and 3.02 mV. The offset budget below is the same on both commits within 0.001 mV
(3.312 and 3.271 mV on commit cabcbce): the tail switches sit in series with the tail
units' drains, their share of the offset is nil, and the tail's current in compete is
unchanged. The new devices take their own mismatch
draws, so each fixed seed now lands on other values for the devices that matter; 30
samples estimate a sigma to about 13 %, and the two runs differ by 11 %. The slowest
decision, at ss_cold with a 1.4 V winner, is 0.715 us against the project's 0.8 us
(decision_worst), 0.704 us before.

The score patterns are rows of their own at tt (decide bench, mean over the sequencer's
powered interval): a tie of eight reads 57.38, 56.44 and 55.33 uA at vwin 0.9, 1.15 and
1.4 V (active_current_tie) and the crowd of seven 30 mV under the winner 52.82 and
50.93 uA at vwin 0.9 and 1.4 V (active_current_crowd), against 65.23, 63.85, 62.28,
60.63 and 57.88 uA on commit b178705 before the change. In the crowd the right winner
won, in 0.303 and 0.574 us.

The stretch row decision_time_fast read 0.572 us at tt, and resolution_15mv was correct
in 29 of 30 samples: sample 20 resolved to the right winner 1.435 us after compete,
35 ns after the window closed. Both stay missed (doc/failures.rst has the attempts).

The phase_current row is held at tt, where the largest phase mean is 57.9 uA in compete
(56.7 uA before; the bias's second vbp leg adds 1 uA to every phase). Hold, where one
tail unit joins, draws 47.5 uA. The energy of one decision is VDDA's mean current times
VDDA times the time from power-up to power-down.

Offset budget
-------------

``make offset-budget`` takes each device's gm from the winner's operating point at tt,
multiplies it by the kit's threshold mismatch for that device, and refers it to the
input through the loop's own gain. Each group's contributions add in RMS. The last line
is the per-cell figure times 1.18, the sigma of one cell's offset against the highest of
seven others, which is what the offset row measures. Before is commit 11a506c, after is
commit 6f68ce0, both at vwin 0.9.

.. list-table:: Offset contributions at the input, sigma in mV (tt, vwin 0.9)
   :header-rows: 1

   * - Group
     - Before
     - After
     - After, vwin 1.4
   * - input pair
     - 2.255
     - 1.425
     - 1.390
   * - nfet mirrors
     - 1.806
     - 1.609
     - 1.606
   * - pfet mirror
     - 1.868
     - 1.474
     - 1.448
   * - buffer and sink
     - 1.484
     - 1.044
     - 1.036
   * - per cell
     - 3.747
     - 2.807
     - 2.772
   * - against the highest of seven
     - 4.420
     - 3.312
     - 3.270
   * - offset row (30 samples)
     - 5.36
     - 3.05
     - 3.02

The budget now sits within the spread of the 30-sample runs. The pair is 100/0.5 (2.5
times the area of the first 40/0.5), the pfet mirror runs at twice the pair current
through the two 1/5 units of Mmn into two 2/2.5 diode units, and the buffer Mb is 3/10
over a sink of two 1/6 in series. The nfet mirrors, 1/5 units, are now the largest
group. Longer mirrors would lower it further but would take the mirror poles, and so the
loop margin, down (doc/failures.rst).

On commit cabcbce, with the tail switches and the bias's second vbp leg, the same target
gave 3.312 mV at vwin 0.9 and 3.271 mV at vwin 1.4 against the highest of seven, every
group within 0.001 mV of the figures above, and 0.000 mV for the switches.

Offset record
-------------

``make offset-record`` ran the offset bench outside CI at vrest 0.9 on commit
6f68ce0: 200 fixed-seed mismatch samples at tt and 30 at each of ss_cold and ff_hot.

.. list-table:: Offset of cell 0 against the highest of the seven others, vrest 0.9
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Sigma (mV)
     - Mean (mV)
     - Range (mV)
   * - tt
     - 192 of 200
     - 3.19
     - 2.37
     - -6.72 to 10.16
   * - ss_cold
     - 30 of 30
     - 3.18
     - 3.41
     - -1.72 to 10.16
   * - ff_hot
     - 30 of 30
     - 2.92
     - 2.46
     - -2.03 to 8.59

Samples 1 to 8 of the tt run gave no figure: they started while CI ran on the same
machine at a higher priority, and ngspice had not finished within signoff's 30 minutes.
signoff reports such a run as not measured, so the make target ended in failure, and
the sigma above is that of the 192 samples that finished. Over 192 samples the estimate
of sigma spreads by about 5 %, so the 30-sample figure of the CI run, 3.05 mV, agrees
with it, and ss_cold and ff_hot sit within the 13 % of their own 30-sample spread.

Headroom bounds
---------------

The project rows on the winner's tail, the winner's OTA output pfet and the runner-up's
buffer sink take each device's saturation voltage from an operating point of the winner
loop (the loop bench's circuit on the schematic, one 1.4 V winner and seven losers 30 mV
apart, and one 0.9 V winner for the sink), and add 50 mV. The runner-up's sink is a
stack of two nfets, whose saturation voltage is taken as the bottom device's Vds plus
the top device's Vdsat.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail Vdsat (mV), bound (V), result (V)
     - output pfet Vdsat (mV), bound (V), result (V)
     - sink stack saturation (mV), bound (V), result (V)
   * - ss_cold
     - 70, 0.12, 0.154
     - 200, 0.25, 0.273
     - 122, 0.175, 0.222
   * - tt
     - 76, 0.13, 0.300
     - 223, 0.275, 0.376
     - 136, 0.19, 0.244
   * - ff_hot
     - 86, 0.14, 0.471
     - 253, 0.305, 0.479
     - 155, 0.205, 0.274

The results are those of the CI run of commit cabcbce. The winner's g sits about 27 mV
above its score at ss_cold (22 mV on commit 6f68ce0, 4.4 mV below it in the first
circuit), and the output pfet keeps 73 mV over its saturation voltage there.
The sink bounds follow the new stack's saturation voltage, 3 mV above the first
stack's at every corner.

Compete current and energy
--------------------------

The system bench prints the mean VDDA current of every phase and the energy of one
decision. The figures below are of commit 6f68ce0, before the current over every score
pattern was held, and were not run again on commit cabcbce, whose staggered figures are
in the CI run above and whose tie of eight is in its own section below. With the two
highest scores exactly equal (``make tie-current``, commit 6f68ce0) the code is not
one-hot, as it must be, and the currents are those of a tie.

.. list-table:: VDDA current and energy, eight scores 30 mV apart and an exact tie
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - i_compete_ua, staggered
     - 56.7
     - 49.1
     - 65.4
   * - i_compete_ua, tie
     - 60.8
     - 52.6
     - 70.0
   * - i_active_ua, staggered, tie
     - 49.4, 51.6
     - 41.7, 43.6
     - 58.1, 60.6
   * - e_decision_pj, staggered, tie
     - 276, 288
     - 220, 230
     - 342, 357

In a tie two OTAs hold the loop together, and compete draws 3.5 to 4.6 uA more than
with a clear winner. At tt it reaches 60.8 uA, which the phase_current row
does not hold, because the row is judged on the staggered case that the specification
names.

Current by block and phase
--------------------------

``make current-table`` splits VDDA's current of one decision at tt by block and by
phase. Its bench (benches/current_table.py, with its own configuration
benches/current/current.toml) runs the decide bench's stimulus on the extracted array,
with bias and ctrl from their schematics, and puts a zero-volt ammeter from VDDA in front
of each group. Every array device with a drain or source on VDDA is moved to the ammeter
of the group that its other diffusion names: the OTA's tail, pm or pout, the follower's
mbd, vcom, a squarer net or the sampler's preset inverter. A device that fits no group
stops the run. Bodies, end dummies and wiring capacitance stay on VDDA and make up the
remainder, which the bench also reads on an ammeter of its own and checks against total
minus groups. bagwin_bias and bagwin_ctrl each have their ammeter, and the bench's
reference, which sources ibias from VDDA, sits on the bias ammeter.

The phases follow the sequencer at 10 MHz: boost from 0.1 to 0.5 us, settle to 1.1 us,
sample to 1.5 us, hold to 1.6 us and compete, with the latch, to 3.2 us, where the
sequencer powers the core down. The figures below are from commit b178705 at vwin 1.15,
before the circuit changes for the current over every score pattern. Both runs took 30 s
together on two cores.

.. list-table:: VDDA current in uA, staggered scores then a tie of eight (tt, vwin 1.15)
   :header-rows: 1

   * - Group
     - Boost
     - Settle
     - Sample
     - Hold
     - Compete
     - Powered
   * - OTA tails
     - 10.22, 10.22
     - 24.41, 24.22
     - 23.02, 22.75
     - 22.47, 22.20
     - 22.89, 22.88
     - 21.55, 21.46
   * - OTA pm branches
     - -0.03, -0.03
     - 4.37, 5.84
     - 9.13, 12.35
     - 8.88, 12.03
     - 9.70, 22.79
     - 7.32, 14.87
   * - OTA output branches
     - 0.00, 0.00
     - 0.21, 0.25
     - 0.01, 0.00
     - -0.02, -0.02
     - 9.66, 22.64
     - 5.03, 11.73
   * - buffer sinks
     - 0.00, 0.00
     - 3.99, 4.38
     - 1.18, 1.18
     - 1.15, 1.16
     - 1.18, 1.20
     - 1.57, 1.66
   * - vcom sinks
     - 5.43, 5.58
     - 10.16, 10.06
     - 10.16, 10.19
     - 9.90, 9.92
     - 10.15, 10.11
     - 9.54, 9.52
   * - squarers
     - 0.54, 0.53
     - 1.18, 1.18
     - 1.14, 1.13
     - 1.39, 1.39
     - 0.76, 1.14
     - 0.88, 1.07
   * - preset inverters
     - 0.52, 0.51
     - 0.00, 0.00
     - 0.00, 0.00
     - -0.15, -0.15
     - 0.00, 0.00
     - 0.06, 0.06
   * - bias and reference
     - 7.58, 7.59
     - 2.12, 2.12
     - 2.01, 2.01
     - 1.98, 1.98
     - 2.00, 2.01
     - 2.75, 2.75
   * - control buffers
     - 0.86, 0.85
     - 0.05, 0.04
     - 0.02, 0.02
     - 10.61, 10.63
     - 0.27, 0.26
     - 0.60, 0.59
   * - remainder
     - -0.35, -0.40
     - 0.73, 0.73
     - 0.00, 0.00
     - -0.11, -0.09
     - 0.11, 0.07
     - 0.15, 0.12
   * - total
     - 24.77, 24.86
     - 47.23, 48.84
     - 46.67, 49.63
     - 56.12, 59.05
     - 56.72, 83.09
     - 49.44, 63.85

The totals over the powered interval, 49.443 uA for the staggered scores and 63.851 uA
for the tie, agree within 0.001 uA with the decide bench's i_active_ua for the same cases
on the same commit (49.444 and 63.852 uA).

- Up to hold the two cases draw within 3 uA of each other. From settle on, the eight
  tails carry 22.2 to 24.4 uA and the vcom sinks about 10 uA. In sample and hold the pm
  branches already carry 8.9 to 12.3 uA, while the output branches carry almost nothing.
- In compete the tie draws 26.4 uA more, 13.1 uA of it in the pm branches and 13.0 uA in
  the output branches.
- Boost draws 24.8 uA, of which the tails take 10.2 uA and the bias 7.6 uA.
- The control buffers draw 10.6 uA over the 0.1 us of hold, about 1 pC, as they switch
  the array's control lines when sampling ends.

After the change
~~~~~~~~~~~~~~~~

The same target on commit cabcbce, after two of the OTA's three tail units were switched
out until sampling ends (one joins at hold, one at compete) and the bias's vbp diode
was given a second leg (doc/failures.rst, Active current of a tie of eight). Both runs
took 30 s together on two cores.

.. list-table:: VDDA current in uA after the change, staggered scores then a tie of eight (tt, vwin 1.15)
   :header-rows: 1

   * - Group
     - Boost
     - Settle
     - Sample
     - Hold
     - Compete
     - Powered
   * - OTA tails
     - 3.89, 3.88
     - 8.17, 8.11
     - 7.74, 7.65
     - 15.67, 15.47
     - 22.90, 22.85
     - 15.40, 15.35
   * - OTA pm branches
     - -0.03, -0.03
     - 1.04, 1.38
     - 2.70, 3.84
     - 5.86, 8.37
     - 9.76, 22.71
     - 5.77, 12.75
   * - OTA output branches
     - 0.00, 0.00
     - 0.12, 0.18
     - 0.04, 0.00
     - 0.33, 0.38
     - 9.71, 22.56
     - 5.05, 11.69
   * - buffer sinks
     - 0.00, 0.00
     - 3.42, 3.83
     - 1.18, 1.18
     - 0.87, 0.90
     - 1.15, 1.17
     - 1.43, 1.53
   * - vcom sinks
     - 6.10, 6.24
     - 9.77, 9.69
     - 10.16, 10.19
     - 9.27, 9.32
     - 10.16, 10.11
     - 9.53, 9.51
   * - squarers
     - 0.59, 0.57
     - 1.19, 1.18
     - 1.14, 1.13
     - 1.46, 1.45
     - 0.77, 1.14
     - 0.90, 1.08
   * - preset inverters
     - 0.52, 0.52
     - 0.00, 0.00
     - 0.00, 0.00
     - -0.15, -0.15
     - 0.00, 0.00
     - 0.06, 0.06
   * - bias and reference
     - 8.14, 8.14
     - 3.19, 3.19
     - 3.02, 3.02
     - 3.08, 3.07
     - 3.01, 3.02
     - 3.71, 3.72
   * - control buffers
     - 0.88, 0.87
     - 0.04, 0.04
     - 0.03, 0.02
     - 10.57, 10.59
     - 0.27, 0.26
     - 0.61, 0.60
   * - remainder
     - -0.29, -0.35
     - 0.64, 0.71
     - 0.07, 0.00
     - 0.62, 0.55
     - 0.14, 0.10
     - 0.19, 0.16
   * - total
     - 19.80, 19.85
     - 27.56, 28.30
     - 26.06, 27.03
     - 47.56, 49.93
     - 57.85, 83.91
     - 42.64, 56.44

The tie's total over the powered interval, 56.441 uA, is the decide bench's i_active_ua
for the tie at 1.15 V in the CI run of the same commit to the last digit shown.

- Through boost, settle and sampling the tails now carry 3.9 to 8.2 uA in place of 10.2
  to 24.4 uA, and the pm branches 1.0 to 3.8 uA in place of 4.4 to 12.3 uA. That saves
  about 13 uA of the tie's powered mean, and the bias's second leg gives back 1 uA.
- In compete nothing moved: the tails carry 22.9 uA and the tie's pm and output branches
  22.7 and 22.6 uA, as before, so the OTA's full current, which model_decision bounds, is
  the one from before.
- Hold, where one unit joins and the mirror nodes charge, draws 47.6 uA for the staggered
  scores, 8.6 uA under its figure before the change.

Eight equal scores on the system bench
--------------------------------------

``make tie8-current`` runs the system bench, with the sequencer in d_cosim, at every
corner with all eight scores at 1.15 V (step=0), on commit cabcbce. The code is then not
one-hot (code 255 at every corner), so the function rows read as missed there, as they
must, while every current is printed. The three runs took 2 min 43 s on three cores.

.. list-table:: VDDA current of a tie of eight on the system bench (uA)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - i_active_ua, mean over one decision
     - 56.44
     - 48.38
     - 65.35
   * - i_boost, i_settle, i_sample, i_hold
     - 19.8, 28.3, 27.0, 49.9
     - 12.8, 23.6, 24.5, 44.6
     - 29.0, 33.1, 29.8, 55.3
   * - i_compete_ua
     - 83.9
     - 72.8
     - 96.1
   * - e_decision_pj
     - 315
     - 255
     - 385

At tt the system bench reads 56.443 uA over one decision and the decide bench, whose
mean is taken over the sequencer's powered interval, 56.441 uA for the same tie at
1.15 V, so the decide bench stands for the system bench on the pattern rows. Before the
change the same case read 63.9 uA at tt, 54.4 uA at ss_cold and 74.2 uA at ff_hot, as the
fourth review round gives them (doc/design_review.rst, U0); that run was not repeated
here.
The specification's limit is held at tt; at ff_hot a tie of eight draws 65.4 uA, and
the datasheet gives it.

On commit 63439b4, with the compact cell, the same target read 56.69, 48.61 and
65.58 uA over one decision at tt, ss_cold and ff_hot, 83.8, 72.7 and 96.0 uA in
compete and 47.5, 42.3 and 52.7 uA in hold (3 min 30 s on three cores, beside other
runs). The decide bench's tie at 1.15 V in the CI run of that commit read 56.689 uA.

Drawn wiring of the winner's OTA
--------------------------------

The loop bench reads each net's wiring from the extraction of the cell that wins (cell 3
at vwin 1.4). With the OTA's inner nets loaded as well, the first circuit's margin at
ff_hot and vwin 1.4 fell from 55.7 to 48.2 degrees. The wider pair and the new devices
made the cell longer, so its inner nets carry more wiring than before.

.. list-table:: Extracted wiring of cell 3 (fF)
   :header-rows: 1

   * - Net
     - Commit 11a506c
     - Commit 6f68ce0
     - Commit cabcbce
     - Compact cell
   * - OTA tail (with the pair's well)
     - 80
     - 146
     - 151
     - 72
   * - OTA tsrc, tsrc2 (switched tail units)
     -
     -
     - 11, 7
     - 5, 4
   * - OTA dp
     - 49
     - 65
     - 63
     - 33
   * - OTA dn
     - 37
     - 50
     - 49
     - 32
   * - OTA pm
     - 39
     - 28
     - 28
     - 17
   * - OTA cz
     - 27
     - 27
     - 27
     - 25
   * - g
     - 57
     - 50
     - 50
     - 53
   * - vcom (whole array)
     - 232
     - 318
     - 324
     - 251
   * - vbn, vbp (whole array)
     - 187, 117
     - 178, 131
     - 180, 135
     - 126, 95

At commit 6f68ce0 the array was 1046.6 by 88.4 um at a 104.66 um pitch, and signoff gave
its area as 89,788 um2, against 792 by 79 um and 62,800 um2 before. Its extraction held
5.88 pF of capacitance, 1.13 pF of it between VDDA and VSSA, against 4.49 and 0.75 pF
before, and the margin with all of it was 50.8 degrees at ff_hot with a 1.4 V winner, the
worst point. The three tail switches of commit cabcbce lengthen each cell to a 107.75 um
pitch: the array is 1077.5 by 89.6 um, signoff gives its area as 93,732 um2, and its
extraction holds 6.12 pF, 1.18 pF of it between VDDA and VSSA (the CI run of that
commit). The tail gains 5 fF, and the margin at that worst point is 51.2 degrees.

The compact cell places each leaf's devices together in four rows (OTA nfets, OTA pfets
with the sampler's pfets, the input pair with the squarer's pfets, then the follower,
sampler and squarer nfets) with the capacitors and the resistor below, and every
channel serves the gates of the row below and the diffusions of the row above. Mf and
Mtrip are drawn with their own nf of 2, every other device stays a unit as in the
schematic, and the pair is two generator blocks of twelve fingers, each interdigitated
A B B A with a shared source and a dummy finger at each end, the right block mirroring
the left. The array is 490.2 by 104.3 um at a 49.02 um pitch, 49,868 um2 by signoff
against 93,732 um2, so it misses the aim of half the area by 6 %. Its extraction holds
4.30 pF, 0.64 pF of it between VDDA and VSSA. The inner nets of the winner's OTA carry
4 to 72 fF in place of 5 to 151 fF, so the aim of 15 fF on each is met on tsrc, tsrc2,
pout and nout only: dp and dn run along the pair and down to the OTA's nfet row, cz is
mostly Ccomp's own plate over VSSA, and the tail's 72 fF holds 33 fF of the pair's
well. The first cut put vh and vb beside g_b and lifted a losing cell's input in
compete (doc/failures.rst, Compact cell). These figures come from ``signoff run
signoff/bagwin_array.toml`` and the loop bench at tt on the compact cell as merged.

Whole core drawn
----------------

bagwin_bias and bagwin_ctrl are drawn by layout/bagwin_bias.tcl and
layout/bagwin_ctrl.tcl, which hold each leaf's placement and share layout/leaf.tcl for
the netlist reading and the drawing of two rows of unit devices with their channels.
The bias's matched units stand side by side in one orientation (the vbn diode with Mln
and Mln1, the two vbp diode legs, the replica diodes and legs), and in every channel
vbn and vbp take the bottom tracks with a supply track above them. layout/bagwin_core.tcl
places the ctrl buffers and the bias at the left of the array, runs one metal3 column
for each net between them and the array, and labels every port of bagwin_core on metal
at the core's edge: the supplies and controls at the bottom on metal3, vin0 to vin7 at
the bottom and hot0 to hot7 at the top on metal5, and vcom on metal4 at the right end of
its strap. It takes the array's size and pins from the array's GDS, so a redrawn array
drops in. Magic writes the LEF abstract with only the labelled pin shapes and
obstructions.

.. list-table:: The drawn core (signoff run of signoff/bagwin_core.toml)
   :header-rows: 1

   * - Cell
     - With the long cell (commit 38c8d49)
     - With the compact cell
   * - bagwin_bias
     - 68.46 x 28.30 um
     - 68.46 x 28.30 um
   * - bagwin_ctrl
     - 26.80 x 44.50 um
     - 26.80 x 44.50 um
   * - bagwin_array
     - 1077.50 x 89.60 um
     - 490.20 x 104.30 um
   * - bagwin_core
     - 1168.46 x 88.79 um, 103,748 um2, 6,851 fF of wiring
     - 581.16 x 103.53 um, 60,167 um2, 5,046 fF of wiring

signoff/bagwin_core.toml passes DRC, LVS, extraction and the LEF check on the core,
and its row core_winner_30mv is correct at every corner with the winner at 0.9 and
1.4 V. Its planted fault (the assembly script leaves the array's stubs open, so vbn,
vbp, enable and six more nets reach no column) is caught by LVS. On the extracted core
with the compact cell, every block drawn, the decide bench gives 0.306 and 0.547 us at
tt (vwin 0.9 and 1.4), 0.381 and 0.694 us at ss_cold and 0.257 and 0.451 us at ff_hot,
and 43.5 and 41.9 uA at tt (signoff/bagwin_core.toml on commit 63439b4). From commit
aee3e80 on, every bench of signoff/bagwin.toml runs on the whole extracted core as well.

Compete window
--------------

The window stays at 1.4 us. It would be sized from the slower of the 30 mV decision at
the slowest crossing and the slowest sample of the 15 mV mismatch run at tt. The first is
0.748 us (ss, 70 C, 1.7 V with high R and C, vwin 1.4, ``make crossings``), the second
1.432 us (sample 19 of the stretch row resolution_15mv in the CI run), which is past the
window already. A shorter window would cost the 15 mV run more samples and save at most
0.65 us of a 3.4 us decision, whose energy is set by the current of the powered phases.

Power-down record
-----------------

The system bench cannot hold power-down for 100 us: with the sequencer clocked in
d_cosim the run had not finished after 60 minutes, and signoff stopped it. The record
is therefore made with ``make powerdown-record`` (benches/powerdown.sp in
benches/crossings/crossings.toml), which runs the same extracted array, bias and ctrl
through one decision from bench-timed controls and then holds pu low for 105 us. Its
last run was made on commit 6f68ce0. VDDA's current at ff_hot, each mean over 0.5 us from
the given time after pu falls:

.. list-table::
   :header-rows: 1

   * - After entry
     - 5 us
     - 10 us
     - 50 us
     - 100 us
   * - i_down (nA)
     - 1.399
     - 1.192
     - 1.036
     - 1.018

The array draws 0.93 nA of it at 100 us. The current still falls for tens of
microseconds after entry, so CI's reading at ff_hot, 1.356 nA 5 us after entry, lies 33
% above the settled current, on the safe side of it.

Bench times
-----------

Times of one run of each bench in the CI run of commit cabcbce, from the times of the
first and last file of each run's folder, with every core busy and nothing else
running. The CI run of commit 6f68ce0 shared the machine with runs outside CI, and its
times were two to three times longer (system 505 to 557 s, decide 62 to 88 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
   * - system
     - 3
     - 177 to 200 s
   * - decide
     - 41 (6 corners and points, 5 score patterns, 30 mismatch samples of the stretch row)
     - 17 to 35 s, median 24 s
   * - offset
     - 60 (30 samples at each vrest)
     - 22 to 90 s, median 49 s
   * - model
     - 1
     - 63 s
   * - sequencer
     - 1
     - 50 s
   * - loop
     - 6
     - 3 to 4 s
   * - bias
     - 3
     - 16 to 18 s
   * - reset
     - 1
     - under 1 s

Each offset point needs gmin stepping, so the offset bench brackets the trip over
+-20 mV in seven operating points and writes the bracket's ends itself.

Crossing runs
-------------

``make crossings`` runs the bias, loop and decide benches at the crossings of the
specification's ranges, and the system bench with VDDA and VDDD 0.2 V apart, from
benches/crossings/crossings.toml. It is not part of CI. Its last run was made on commit
6f68ce0, on the extracted array with bias and ctrl from the schematic. The reference
current was 0.9 uA at the ss crossings and 1.1 uA at the ff crossings.

.. list-table:: Extracted array at the crossings (vwin 0.9, then 1.4)
   :header-rows: 1

   * - Crossing
     - bias t_settle_us
     - loop phase_margin_deg
     - decide t_decide_us
     - sink Vds, then tail and output pfet Vsd (V)
   * - ss, 0 C, 1.7 V
     - 0.877
     - 56.9, 59.1
     - 0.342, 0.657
     - 0.216, 0.159, 0.279
   * - ss, 70 C, 1.7 V, high R and C
     - 0.901
     - 60.0, 63.1
     - 0.401, 0.748
     - 0.255, 0.272, 0.278
   * - ff, 70 C, 1.7 V
     - 0.911
     - 54.2, 57.9
     - 0.301, 0.571
     - 0.268, 0.284, 0.291
   * - ff, 70 C, 1.9 V, high R and C
     - 0.857
     - 54.2, 53.1
     - 0.284, 0.545
     - 0.268, 0.476, 0.486
   * - ss, 0 C, 1.7 V, low R and C
     - 0.877
     - 51.3, 53.5
     - 0.324, 0.612
     - 0.216, 0.159, 0.279

Every decision was correct, and every limit and project bound was met. The decision at
ss, 70 C and 1.7 V with high resistors and capacitors, which the first circuit took
1.230 us to make, now takes 0.748 us against the project's 1.2 us bound, so that case
left signoff/pending. No row holds the headroom at the crossings. The output pfet keeps
0.278 to 0.291 V at the 1.7 V crossings, which at ff, 70 C, 1.7 V is 38 mV above
ff_hot's saturation voltage of 253 mV, less than the 50 mV that the corner rows ask.

.. list-table:: System bench with the supplies apart, tt, 27 C
   :header-rows: 1

   * - Figure
     - VDDA 1.9 V, VDDD 1.7 V
     - VDDA 1.7 V, VDDD 1.9 V
   * - correct, t_wake_us, t_decide_us
     - 1, 3.271, 0.401
     - 1, 3.271, 0.448
   * - i_active_ua, i_compete_ua, e_decision_pj
     - 50.2, 57.7, 296
     - 47.6, 55.7, 251
   * - i_down_na, i_down_end_na
     - 0.707, 0.559
     - 0.666, 0.494

Model fit
---------

The model bench (model/bench.py) fits bagwin_wta from block benches on the leaf cells,
loaded with the wiring that it reads from the extracted array, and then runs the model
and the transistors on the decide bench's stimulus at vwin 1.4. In the CI run above
(commit cabcbce) it gave a model decision of 0.558 us against 0.572 us on the extracted
array, an error of 2.33 %; on commit 6f68ce0 it gave 0.550 against 0.564 us (2.38 %).
The model's defaults in model/bagwin_wta.va were set to this fit after that run, and the
sequencer bench then gave 0 failures in 166 checks with them.

.. list-table:: Fitted parameters at tt, commit cabcbce
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - sample_resistance, preset_resistance
     - 2.78 kohm, 5.57 kohm
     - mf_current
     - 27.7 uA
   * - hold_capacitance
     - 217 fF
     - mf_threshold
     - 0.622 V
   * - buffer_gain
     - 0.833
     - mf_slope, mf_body
     - 1.36, 1.18
   * - buffer_shift
     - 0.483 V
     - sink_current, sink_width
     - 10.3 uA, 82 mV
   * - ota_full_current
     - 5.60 uA
     - com_capacitance
     - 1.32 pF
   * - ota_slope, ota_centre
     - 113 mV, 0.38 mV
     - hold_resistance
     - 762 ohm
   * - ota_start, ota_rise
     - 7.1 ns, 7.5 ns
     - squarer_threshold
     - 0.478 V
   * - rail_width
     - 129 mV
     - squarer_load, squarer_weak
     - 141 nA, 158 nA
   * - g_capacitance
     - 154 fF
     - squarer_capacitance
     - 40 fF
   * - comp_resistance, comp_capacitance
     - 47.1 kohm, 498 fF
     - bias_time, bias_resistance
     - 400 ns, 679 kohm
   * - clamp_resistance
     - 5.10 kohm
     - active_current, down_current
     - 59.2 uA, 0.40 nA

The OTA starts 7.1 ns after compete (6.2 ns on commit 6f68ce0, 113 ns in the first
circuit's fit): the third tail unit joins at compete, so the mirrors start from two
thirds of their current. bias_time, which the fit reads from the OTA's supply current after
pu, grew from 231 to 400 ns; that current now rises on one tail unit until hold. The model's own clean decision, 0.558 us, is held by the project row
model_decision at 0.6 us, 7 % above it.

With the planted tail fault (Mtail2 drawn with L=5, the layout rebuilt from it), the
model decided in 0.762 us and model_decision failed, as it must.

Decision time against separation
--------------------------------

``make plots`` ran the decide bench at tt with vwin 1.4 over separations of 5 to 40 mV,
with no mismatch, and the model with its tt defaults on the same stimulus (commit
6f68ce0). At 10 mV the transistors gave the right code 1.559 us after compete, past the
1.4 us window, and at 5 mV no valid code came before compete fell.

.. list-table::
   :header-rows: 1

   * - Separation (mV)
     - 10
     - 15
     - 20
     - 25
     - 30
     - 40
   * - Extracted array (us)
     - not resolved
     - 1.066
     - 0.816
     - 0.665
     - 0.564
     - 0.437
   * - Model (us)
     - not resolved
     - 1.068
     - 0.811
     - 0.656
     - 0.553
     - 0.424

Resolution sweep
----------------

``make resolution SIGMA_MV=3.05`` ran the model over separations of 2 to 40 mV with the
winner at 1.15 V and 100 draws of Gaussian offsets per separation (seed 1, the same draws
at every separation). The sigma is that of the offset row at vrest 0.9 in the CI run,
taken per cell. The row measures one cell against the highest of seven others, which the
offset budget puts 1.18 times above the per-cell figure, so the draws are wider than the
budget's and the sweep errs on the safe side. It used the model of commit 6f68ce0 and
took 34 minutes on two cores with the machine shared.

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
     - 21
     - 40
     - 64
     - 88
     - 98
     - 100
     - 100
     - 100
     - 100

At 15 mV the model is right in 98 % of draws, and the transistors were right in 29 of
30 mismatch samples in the stretch row resolution_15mv. With the first circuit's
5.36 mV and its slower decision the model gave 70 % there.

Sequencer bench
---------------

The sequencer bench (benches/sequencer.py) runs bagwin_seq in d_cosim around the model,
driven through kit buffers and loaded by kit flip-flops, in two decks. In the CI
run of commit 6f68ce0 it made 166 checks over 17 decisions with no failure.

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
sky130_fd_sc_hd at 10 MHz, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95
V) libraries and a 5 % derate. The figures below are those of the CI run of commit
6f68ce0, equal to those of the first run on commit c1876d1.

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
