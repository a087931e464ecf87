Runs
====

Figures in the README and here come from the schematic: the leaf netlists that xschem
writes, with junction areas on every device, and the wire estimates in spice/. No
layout is extracted yet.

Whole sign-off run
------------------

The figures below come from one run of ``.ci/run`` on a fresh clone of commit
99ab5e6, with an empty HOME, on 8 cores. It ran ``make test``: 50 pytest cases and
394 sequencer checks passed, and ``signoff run signoff/bagwin.toml`` ended SIGNOFF
OPEN. Its spec group took 15.5 minutes and the whole script 19 minutes. Every built
row was met at every corner, and the only failures were the rows that have no bench
yet (model, sequencer and flow), which stand in signoff/pending. The planted fault
failed decision_time as it must.

.. list-table:: Per-corner figures of that run
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - system: correct, t_wake_us
     - 1, 3.271
     - 1, 3.271
     - 1, 3.271
   * - system: i_active_ua, i_down_na
     - 36.8, 51.9
     - 32.6, 44.1
     - 41.4, 57.0
   * - decide, vwin 0.9: t_decide_us
     - 0.403
     - 0.516
     - 0.336
   * - decide, vwin 1.4: t_decide_us
     - 0.867
     - 1.092
     - 0.725
   * - decide, vwin 1.4: winner's tail Vsd, g minus vin (V)
     - 0.291, -0.051
     - 0.145, -0.046
     - 0.465, -0.057
   * - loop, vwin 0.9: phase_margin_deg, f_unity_mhz
     - 61.5, 7.94
     - 64.0, 7.28
     - 56.9, 8.33
   * - loop, vwin 1.4: phase_margin_deg, f_unity_mhz
     - 60.7, 8.23
     - 65.6, 7.22
     - 55.2, 8.88
   * - bias: t_settle_us
     - 0.412
     - 0.566
     - 0.563

The offset run gave a sigma of 4.48 mV at vrest 0.9 and 4.41 mV at vrest 1.4, each
over 30 fixed-seed mismatch samples at tt, with means of 3.4 and 1.8 mV. The mean is
positive because cell 0 must beat the highest of the seven others. The stretch row
resolution_15mv was correct in 23 of 30 samples and decision_time_fast read 0.87 us,
so both stretch rows are missed.

Bench times
-----------

Times of one run of each bench in the same run, with all 8 cores busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
   * - system
     - 3
     - 110 to 132 s
   * - decide
     - 36 (6 corners and points, 30 mismatch samples of the stretch row)
     - 8 to 12 s
   * - offset
     - 60 (30 samples at each vrest)
     - 21 to 187 s, median 122 s
   * - loop
     - 6
     - 3 to 5 s
   * - bias
     - 3
     - 7 s
   * - reset
     - 1
     - under 1 s

Alone on the machine, one decide run at tt took 9 s and one offset run 40 s. The
offset bench dominates. Each point of its DC sweep needs gmin stepping under the
HSPICE compatibility mode in which signoff runs ngspice for this kit, so the sweep
looks for the trip in three passes of falling step (8 mV, 1 mV, 0.2 mV).

Runs outside CI
---------------

The bias bench was run at the crossings: ff, 70 C with VDDA 1.9 V and VDDD 1.7 V
(0.529 us), ss, 0 C with 1.9 V and 1.7 V at 0.9 uA (0.523 us), and ff, 70 C with
1.7 V and 1.9 V (0.525 us). The power-down current of bias, ctrl, eight samplers and
eight squarers alone was 0.35 nA at ff, 70 C and 1.9 V, read 5 to 10 us after entry.
The squarer trips at 0.454 V at tt, 0.471 V at ss_cold and 0.422 V at ff_hot. The other
blocks have not been run at the crossings yet, which stands in signoff/pending.

The sequencer's own Icarus test (``make seq-test``) runs 394 checks: a normal decision,
a tie, a second decision with a different winner read at the first done, the clock
stopped after pu falls, a pu low shorter than a clock period, a pu low across a
stopped clock, pu falling in every cycle of a decision, and reset.
