# Bagwin datasheet

Bagwin is an 8-input voltage winner-take-all macro in SKY130. It samples eight analog
class scores, finds the largest of them when it stands 30 mV or more above the rest, and
latches the winner as a one-hot code. It is made for the always-on arrhythmia classifier
behind the analog scoring array, so it draws under a nanoampere in power-down and needs
no trim.

Each score is sampled onto a 133 fF MIM capacitor through a transmission gate. An nfet
source follower shifts the held level down to vb, and a matched nfet follower device Mf
in every cell drives the shared node vcom. A pfet-input wide-range OTA compares vb with
vcom and drives the gate g of its own Mf. While the gates sample, a second transmission
gate presets each g to its own score, and the OTA's output opens at compete, so every
OTA drives its g from the first nanoseconds of compete. The winner closes a unity-gain
loop that holds vcom at its vb, while every other OTA rails its g to ground. A squarer
with its threshold near 0.48 V turns each g into a full-swing hot output. The
SystemVerilog sequencer bagwin_seq, clocked at 10 MHz, runs wake, settle, sample, compete
and latch, and powers the core down after each decision.

## Block diagram

```
              10 kohm   bagwin_sampler    bagwin_follower        bagwin_ota       bagwin_squarer
 vin[k] ──/\/\── vin ──[TG]── vh ── Mb ── vb ──────────────► + ┐
                          │                                    ├──► g ──────────► hot[k] ──┐
                      Chold 133 fF        vcom ─────────────► − ┘   │                      │
                                           ▲                         │                      │
                                           └──── Mf (gate g) ◄───────┘                      │
                          eight cells share vcom and its sink                               │
                                                                                            ▼
 ibias ──► bagwin_bias (vbn, vbp, boost)                      bagwin_seq ◄── clk, rst_n, pu
           bagwin_ctrl (pu_b, enable, s, s_b, cmp, cmp_b,  ◄── ana_pu, ana_boost, ana_sample, ana_compete
                        pre_b, hold)
                                                              ──► code[7:0], done, tie
```

| Block | View | Contents |
|---|---|---|
| bagwin_bias | xschem | reference diode, vbp mirror of two unit legs, start-up boost, power-down switches |
| bagwin_ctrl | xschem | VDDA-domain buffers for the core's controls, the preset control pre_b and the buffer hold |
| bagwin_sampler | xschem | transmission gate with half-size dummies, 133 fF MIM hold capacitor, preset gate from vin to g |
| bagwin_follower | xschem | buffer Mb and its sink, follower device Mf with its share of the vcom sink, holds |
| bagwin_ota | xschem | pfet-input wide-range OTA, three-unit tail with one unit switched in at hold and one at compete, output enables, power-down holds, series RC compensation |
| bagwin_squarer | xschem | inverter with its threshold near 0.48 V and a steady pull-up from vbp, then an inverter |
| bagwin_array | SPICE and Magic layout | eight cells on vcom with an end dummy on each side |
| bagwin_core | SPICE and Magic layout, LEF | bias, control buffers and array, every port at the edge |
| bagwin_seq | SystemVerilog | sequencer and result registers, for 8 channels or, in a cascade, 16 |
| bagwin_wta | Verilog-A | behavioural model of bagwin_core |

The macro uses four devices of the sky130A kit: nfet_01v8, pfet_01v8, cap_mim_m3_1 (hold
and compensation capacitors) and res_high_po (the compensation zero's 48.7 kohm resistor
in every OTA). A MOS resistor can't stand in for res_high_po there, because its
resistance would follow g, which spans the whole score range.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V | analog core |
| VDDD, VSSD | supply | 1.7 to 1.9 V | sequencer and result flip-flops |
| vin[7:0] | input | 0.9 to 1.4 V | class scores, each from a 10 kohm source |
| ibias | input | 1.0 uA, within 10 % | reference current sunk by the macro, open in power-down |
| clk | input | 10 MHz | sequencer clock |
| rst_n | input | | asynchronous reset, released on the clock; clears code, done and tie |
| pu | input | | power-up request; each rising edge runs one decision, and a low powers the core down at once, with or without the clock |
| code[7:0] | output | | latched hot vector, one-hot for a valid decision, kept through power-down |
| done | output | | high from the copy into code until pu falls |
| tie | output | | the latched vector is not exactly one-hot |
| vcom | inout | | shared node, left open in single use and joined to the other core's vcom in a cascade |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | C |
| Score level | 0.9 | | 1.4 | V |
| Score source resistance | | 10 | | kohm |
| ibias | 0.9 | 1.0 | 1.1 | uA |
| clk | | 10 | | MHz |

The sign-off corners are tt (1.8 V, 27 C, 1.0 uA), ss_cold (ss, 1.7 V, 0 C, 0.9 uA, high
resistors and capacitors) and ff_hot (ff, 1.9 V, 70 C, 1.1 uA, low resistors and
capacitors).

## Operation

A rising pu starts one decision, which takes 3.4 us at 10 MHz.

| Phase | Length | Core state |
|---|---|---|
| synchronise pu | 0.2 to 0.3 us | powered down |
| settle | 1.0 us, boost for the first 0.4 us | bias up, sampling gates on so vh follows vin, g preset to its score, vb held while boost is high, each OTA on one of its three tail units |
| sample | 0.4 us | as in settle, with the bias settled |
| hold | 0.1 us | sampling and preset gates off, vh and g held, the second tail unit joins |
| compete | 1.4 us | the third tail unit joins and every OTA drives its g from the edge of compete, the winner's loop closes |
| latch and copy | 0.2 us | hot captured, then copied into code with tie and done |

After the copy the core powers down and code, tie and done hold until pu falls. A low pu
during a decision aborts it, keeps the old code and leaves done low. Equal scores give
tie = 1 with the tied channels in code, or a zero code with tie = 1.

## Electrical characteristics

Every figure below comes from the whole sign-off run of `make signoff` on commit
f0e17c6, which ended SIGNOFF PASS on every configuration and is recorded in
doc/runs.rst. Source names the netlist that was simulated. "Extracted" is the whole
drawn core (bias, ctrl and array) with its wiring capacitance. "Leaves and
wiring" is the loop bench. It builds the winner from its leaf schematics, because the
loop can't be broken inside the drawn array, and puts the wiring capacitance read from
the extracted core, coupling included, to ground on the winner's g and vb, on its OTA's
inner nets and on the shared lines vcom, vbn and vbp; the cascade's loop bench builds
its winner's core the same way. Their devices keep the leaf schematics' junction
estimates, so the drawn OTA's larger drain junctions on dp and dn, which its dummy
fingers share, are left out. The drawn core's phase margin is several degrees lower
than the loop_stability and cascade_loop figures of these benches. The model is
bagwin_wta with the parameters fitted at the corner.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| function_typical, function_corners: right code from the system bench with the sequencer | correct | correct at tt, ss_cold and ff_hot | | extracted, sequencer in d_cosim |
| winner_30mv: one-hot winner 30 mV apart, winner at 0.9 V and 1.4 V | correct | correct at all six points | | extracted |
| array_winner_30mv (signoff/bagwin_array.toml) | correct | correct at all six points | | extracted |
| core_winner_30mv (signoff/bagwin_core.toml): the whole drawn core | correct | correct at all six points | | extracted core (bias, ctrl and array drawn) |
| offset_sigma: 30 fixed-seed mismatch samples at tt | at most 6 mV | 3.70 mV at vrest 0.9, 3.69 mV at vrest 1.4 | vrest 0.9 | extracted |
| decision_time: compete to a valid one-hot code at 30 mV | at most 1.5 us | 0.699 us | ss_cold, vwin 1.4 | extracted |
| wake_time: pu to the first valid code | at most 4 us | 3.27 us | every corner alike | extracted, sequencer in d_cosim |
| active_current: mean over one decision at tt | at most 60 uA | 42.9 uA with the scores 30 mV apart; 57.3 uA for the worst pattern, eight equal scores at 0.9 V (project row active_current_tie) | tt | extracted |
| powerdown_current: VDDA in power-down, sequencer excluded | at most 200 nA | 1.72 nA | ff_hot | extracted |
| loop_stability: phase margin of the winner loop | at least 45 deg | 52.2 deg on the loop bench | ff_hot, vwin 1.4 | leaves and wiring |
| model_agreement: model against transistors at vwin 1.4, tt | within 20 % | 2.09 % (model 0.568 us, transistors 0.557 us) | tt | model and extracted |
| sequencer_bench: bagwin_seq against the model | 0 failures | 0 of 166 checks failed | | model, RTL in d_cosim |
| sequencer_reset: outputs unknown after reset in Icarus | 0 | 0 | | RTL |
| flow_routing: violations after detailed routing | 0 | 0 | | routed sky130_fd_sc_hd netlist |
| flow_setup_slow, flow_hold_slow: slow library, 5 % derate | at least 0 ns | 8.79 ns, 0.367 ns | | routed netlist |
| flow_setup_fast, flow_hold_fast: fast library, 5 % derate | at least 0 ns | 9.59 ns, 0.095 ns | | routed netlist |
| resolution_15mv (stretch): right in every mismatch sample at 15 mV | correct | 30 of 30 samples correct, each with the winner on channel 0; with the winner on another channel a 15 mV decision can end in a tie | tt, vwin 1.15 | extracted |
| decision_time_fast (stretch): decision at tt | at most 0.3 us | 0.557 us, missed | tt, vwin 1.4 | extracted |

The project adds rows of its own, which bound the design where the specification's rows
leave room.

| Project row | Bound | Result | Worst corner | Source |
|---|---|---|---|---|
| offset_tight: the offset row's run | at most 4 mV | 3.70 mV | tt, vrest 0.9 | extracted |
| decision_worst: decision at 30 mV at every corner | at most 0.8 us | 0.699 us | ss_cold, vwin 1.4 | extracted |
| bias_settle: vbn, vbp and one tail within 1 % after power-up | at most 1.0 us | 0.899 us | ss_cold | extracted |
| phase_current: largest phase mean at tt, scores 30 mV apart | at most 60 uA | 57.9 uA (compete) | tt | extracted |
| active_current_tie: mean over the powered interval, eight equal scores at 0.9, 1.15, 1.4 V | at most 60 uA at tt | 57.3, 56.5, 55.6 uA | tt, vwin 0.9 | extracted |
| active_current_crowd: the same, seven scores 30 mV under the winner at 0.9 and 1.4 V | at most 60 uA at tt | 53.0, 51.3 uA | tt, vwin 0.9 | extracted |
| model_decision: the model's own decision at tt | at most 0.6 us | 0.568 us | tt | model |
| winner_tail_*: a 1.4 V winner's tail Vsd, 50 mV over its saturation voltage | 0.12, 0.13, 0.14 V at ss_cold, tt, ff_hot | 0.174, 0.323, 0.497 V | ss_cold | extracted |
| output_pfet_*: a 1.4 V winner's OTA output pfet Vsd, 50 mV over its saturation voltage | 0.25, 0.275, 0.305 V | 0.298, 0.404, 0.511 V | ss_cold | extracted |
| runnerup_sink_*: the 0.87 V runner-up's sink Vds, 50 mV over saturation | 0.175, 0.19, 0.205 V | 0.199, 0.218, 0.243 V | ss_cold | extracted |

Eight equal scores draw 83.8 uA in compete at tt, over the phase_current row's bound
(`make tie8-current`, commit 63439b4, on the extracted array with bias and ctrl from
their schematics; the table below).

Every result above was met on the source and for the scores that its row names, except
the stretch row decision_time_fast, which gates nothing.

### Supply current and energy

Mean VDDA current by phase from the system bench, with eight scores 30 mV apart (the run
of commit f0e17c6, on the whole extracted core) and with all eight scores equal at
1.15 V, the worst pattern (`make tie8-current`, commit 63439b4, on the extracted array
with bias and ctrl from their schematics, before the buffer Mb was lengthened), and the
energy of one decision from power-up to power-down. The specification's 60 uA holds at
tt; at ff_hot the worst pattern draws more.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| boost, settle, sample, hold, scores 30 mV apart (uA) | 19.9, 28.8, 25.5, 47.3 | 12.8, 23.9, 22.9, 42.3 | 29.3, 33.8, 28.4, 52.5 |
| boost, settle, sample, hold, eight equal scores (uA) | 20.8, 29.6, 27.0, 47.5 | 13.7, 24.8, 24.4, 42.3 | 30.3, 34.1, 29.8, 52.7 |
| compete, scores 30 mV apart (uA) | 57.9 | 50.2 | 66.8 |
| compete, eight equal scores (uA) | 83.8 | 72.7 | 96.0 |
| mean over a decision, apart and equal (uA) | 42.9, 56.7 | 36.5, 48.6 | 50.2, 65.6 |
| energy of one decision, apart and equal (pJ) | 239, 316 | 192, 256 | 295, 386 |
| power-down (nA) | 1.02 | 0.78 | 1.72 |

Through boost, settle and sampling each OTA runs on one of its three tail units; one
more joins at hold and the last at compete, so a tie of eight costs its full current in
compete alone. On the decide bench, whose mean runs over the sequencer's powered
interval, eight equal scores at tt read 57.3, 56.5 and 55.6 uA at 0.9, 1.15 and 1.4 V,
and a crowd of seven 30 mV under the winner 53.0 and 51.3 uA at 0.9 and 1.4 V (run of
commit f0e17c6, on the whole extracted core). The current by block and phase is in
doc/runs.rst.

## Curves

The decision at tt with the winner at 1.4 V on channel 3 and the other scores 30 mV
apart, from the decide bench on the whole extracted core (`make plots`, commit f0e17c6). Every
g starts at its own score, preset while the gates sample. From the edge of compete the
winner's g settles a few millivolts while each loser slides down, the runner-up last,
and the runner-up's fall through the squarer's threshold sets the decision time.

![Decision transient](decision.png)

Decision time against the separation of the scores at tt, from the extracted array and
from the model on the same stimulus (`make plots`, commit f0e17c6). The transistors decide
inside the 1.4 us window from 10 mV up (1.36 us at 10 mV), the model from 15 mV up, and at
5 mV the runner-up is still hot when the window closes.

![Decision time against separation](separation.png)

The offset samples of the offset row at both rest levels, from the run of commit
f0e17c6 above.

![Offset samples](offset.png)

VDDA's current over one decision at tt with the phase means, from the system bench on the
whole extracted core (`make plots`, commit f0e17c6). Each OTA runs on one tail unit until hold,
where the second joins, and on all three from compete on. The edges of the controls are clipped.

![Supply current by phase](current.png)

The drawn core, from its built GDS: the control buffers and the bias at the left, then
the array of eight cells at a 54.02 um pitch with an end dummy on each side and vcom on a
metal4 strap. The core is 631.16 by 103.53 um, 65,344 um2 (the array 540.2 by
104.3 um). Supplies and controls are pinned at the bottom edge on metal3, vin0 to vin7 at
the bottom and hot0 to hot7 at the top on metal5, and vcom at the right end on metal4.
Magic writes the LEF abstract (build/layout/bagwin_core.lef, made by `make layout`).

![Core layout](layout.png)

## Model

bagwin_wta (model/bagwin_wta.va) has the ports of bagwin_core. Each cell's held level
follows its score through the sampling gate's resistance, and its g follows the score
through the preset gate's resistance while the gates sample. The buffer level is a gain
and a shift of the held level. From the edge of compete the OTA's output current is its
full current times the tanh of its input difference over its slope. g carries its own
capacitance and the series compensation, and is clamped in power-down only. Mf's EKV
current charges vcom against its sink and capacitance, and the squarer's first stage has
its threshold, its steady pull-up, its weak pull-ups and its capacitance. The model bench
fits every parameter at the corner from block benches on the leaves with the extracted
wiring. doc/runs.rst lists the tt fit, which is also the model's default.

`make resolution` runs the model with Gaussian offsets of a given sigma per cell.
With 3.05 mV per cell, the offset row's figure, and 100 draws, a decision with the winner
at 1.15 V is right in 64 % of draws at 10 mV, 98 % at 15 mV and every draw from 20 mV
(model, commit 6f68ce0).

## Sequencer and flow

The sequencer's bench runs bagwin_seq in d_cosim around the model over the staggered case
with the winner on every channel, an exact tie, a near tie 2 mV apart, pu falling in
compete, the clock stopped while pu falls, and two decisions back to back. The stock
OpenROAD flow routes bagwin_seq with sky130_fd_sc_hd at 10 MHz, timed at the slow and fast
libraries with a 5 % derate. Both run again on the sixteen-channel sequencer of a cascade
(the benches sequencer16 and flow16), and the Icarus sequence and reset tests run at
both widths.

## Cascade of two macros

Two macros make a sixteen-class winner-take-all. Their vcom pins are joined, so the
sixteen followers drive one shared node and the highest of the sixteen scores wins. One
sequencer, bagwin_seq with CHANNELS = 16, runs both cores from the same flip-flops, so
both compete windows open on the same clock edge, and it latches all sixteen hot outputs
and takes tie over all of them.

```
 vin[7:0]  ──► core a (bagwin_core) ── hot[7:0] ──► hot[7:0]  ┐
 ibias_a ◄─┐        vcom ─┐                                   │   bagwin_seq
           │              │ met4, at most 500 um, 1 um wide   ├── (CHANNELS=16) ──► code[15:0], done, tie
 reference ┤        vcom ─┘                                   │        ▲
 mirror    │                                                  │        └── clk, rst_n, pu
 ibias_b ◄─┘   core b (bagwin_core) ── hot[7:0] ──► hot[15:8] ┘
 vin[15:8] ──►          ▲ pu, boost, sample, compete of both cores from ana_pu, ana_boost,
                          ana_sample, ana_compete
```

| Connection | Rule |
|---|---|
| vcom | the two vcom pins joined by at most 500 um of met4 at least 1 um wide; nothing else on the net |
| controls | pu, boost, sample and compete of both cores from the one sequencer's ana_pu, ana_boost, ana_sample and ana_compete, each through a kit buffer; on the cascade system bench one sky130_fd_sc_hd__buf_2 per control drives both cores |
| clock and reset | one clk and one rst_n, for the one sequencer |
| references | both ibias pins from one reference through a two-output mirror whose ratio error is at most 5 % |
| supplies | both cores on the same VDDA and VSSA supplies (each core's current is given apart below) |

Both cores must be powered together. A core in power-down holds its vcom at VSSA, so a
powered core joined to it loses its loop. The one sequencer powers both cores on the
same edge, and a low pu powers both down at once.

Pin use of the sixteen-channel sequencer:

| Sequencer pin | Connects to |
|---|---|
| clk, rst_n, pu | as in single use |
| hot[7:0] | core a's hot0 to hot7 (channels 0 to 7) |
| hot[15:8] | core b's hot0 to hot7 (channels 8 to 15) |
| ana_pu, ana_boost, ana_sample, ana_compete | pu, boost, sample and compete of both cores |
| code[15:0] | latched hot vector of the sixteen channels, one-hot for a valid decision |
| done | as in single use |
| tie | the latched sixteen-bit vector is not exactly one-hot |

Core a takes its vin0 to vin7 as channels 0 to 7 and core b as channels 8 to 15.

### Cascade figures

Every figure below comes from the run of commit f0e17c6 (`make signoff`) unless it names
`make cascade-record` or `make cascade-offset`, both run on that commit outside CI. Each
core is the whole extracted core, and the joining wire, the reference mirror and its
ratio error are the benches' own (benches/lib/bench_parts.spice). split 1 gives core a
the larger share of the reference, -1 core b. Unless a line says otherwise, the winner
sits in core a and the runner-up 30 mV below it on the same channel of core b.

| Row | Bound | Result | Worst corner | Source |
|---|---|---|---|---|
| cascade_function: right sixteen-bit code from the cascade bench with the sequencer, vwin 1.4, both splits | correct | correct at all six points | | two extracted cores, sequencer in d_cosim |
| cascade_decision: compete to a valid one-hot code, vwin 0.9 and 1.4, both splits | at most 1.5 us (aim 0.8 us) | 0.768 us | ss_cold, vwin 1.4, split 1 | two extracted cores |
| cascade_winner_tail_*: a 1.4 V winner's tail Vsd | 0.12, 0.13, 0.14 V at ss_cold, tt, ff_hot | 0.174, 0.323, 0.497 V | ss_cold | two extracted cores |
| cascade_output_pfet_*: a 1.4 V winner's OTA output pfet Vsd | 0.25, 0.275, 0.305 V | 0.266, 0.369, 0.472 V | ss_cold, split -1 | two extracted cores |
| cascade_runnerup_sink_*: the 0.87 V runner-up's sink Vds in the other core | 0.175, 0.19, 0.205 V | 0.198, 0.217, 0.242 V | ss_cold, split -1 | two extracted cores |
| cascade_loop: phase margin with sixteen cells and the joining wire | at least 45 deg | 49.8 deg on the cascade's loop bench (52.2 deg for one core) | ff_hot, vwin 1.4 | leaves and wiring, other core extracted |
| cascade_model_agreement: two models on one vcom against two extracted cores, vwin 1.4, split 1 | within 20 % at tt | 2.95 % (model 0.592 us, transistors 0.610 us) | tt | model and extracted |
| cascade_sequencer: the sixteen-channel bagwin_seq against two models on one vcom | 0 failures | 0 of 246 checks failed | | model, RTL in d_cosim |
| cascade_reset: sixteen-channel outputs unknown after reset in Icarus | 0 | 0 | | RTL |
| cascade_flow_routing: violations after detailed routing, sixteen channels | 0 | 0 | | routed netlist |
| cascade_flow_setup_slow, cascade_flow_hold_slow | at least 0 ns | 8.80 ns, 0.305 ns | | routed netlist |
| cascade_flow_setup_fast, cascade_flow_hold_fast | at least 0 ns | 9.59 ns, 0.085 ns | | routed netlist |

The split that gives the winner's core the larger share is the slower one, because that
core's buffer levels sit lower, and it costs 11 to 15 % of the decision time. The winner's
Mf carries both cores' vcom sinks, so its g sits about 30 mV higher than in one core
(g_minus_vin_v 21 to 37 mV against -16 to 4 mV). The buffer Mb was lengthened for this
(doc/failures.rst, Output pfet of a cascade winner at ss_cold).

Supply current of each core over one decision, from the core's power-up to its
power-down, on the cascade bench at vwin 1.4 with split 1. The winner's core supplies
the other core's vcom sink through its Mf, so it draws more in compete than one core
does (57.9 uA at tt), and the other core less.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mean over a decision, core a and core b (uA) | 46.1, 30.5 | 39.4, 25.5 | 53.4, 36.4 |
| compete, core a and core b (uA) | 61.0, 36.9 | 53.1, 31.5 | 69.8, 43.2 |
| energy of one decision, both cores (pJ) | 427 | 342 | 529 |

Outside CI, `make cascade-record` on commit f0e17c6 (41 min 38 s on 3 cores) latched the
right code in every run:

- With the winner in core b and the runner-up in core a, at vwin 0.9 and 1.4, both splits
  and every corner, each decision time equals that of the winner in core a with the split
  reversed, to the fourth digit. The slowest is 0.768 us at ss_cold, vwin 1.4.
- With the winner in core a at vwin 0.9, both splits, every corner: 0.250 to 0.418 us.
- With every contender in core a (core a staggered as on the single system bench at
  1.15 V, and all eight scores of core b 30 mV under the winner), core a drew 46.8 uA and
  core b 47.9 uA over a decision at tt with split 1 (45.9 and 48.5 uA with split -1),
  against 42.9 uA for one core on its own. In compete they drew 68.5 and 64.3 uA. At
  ss_cold the two drew 40.2 and 40.4 uA, at ff_hot 54.4 and 56.3 uA.
- With pu falling 0.43 us into a second compete, both cores running, the first code was
  kept with done low, vcom was held at VSSA, and 0.5 to 1 us after the fall each core drew
  2.3 to 7.5 nA, still settling.

A cascade with core b left powered down (one decision at tt on the cascade decide deck,
vwin 1.4, split 1) shows why both cores must be powered together. Core b's vcom holds sink
what the winner's Mf can give, so core a drew 591 uA over the decision and 652 uA in
compete, the winner's output pfet was left 0.09 V of Vsd, and the right code came only
after 0.90 us. None of this is specified.

The offset of one cell against the fifteen others (`make cascade-offset`, 30 samples at
tt, vrest 0.9, the swept cell's core on the larger share of the reference, 21 min 35 s on
3 cores) is 4.27 mV, against 3.70 mV for one cell against the seven others of one core.
It meets the specification's 6 mV but not the project's 4 mV, which stands open in
signoff/pending (doc/failures.rst). The mean is 5.11 mV, because the swept cell must beat
the highest of fifteen and its core's buffer levels sit about 2 mV lower.

### Not supported

- More than two macros on one vcom, or two sequencers for one cascade.
- One core powered while the other is down, or two cores with their own references.
- A joining wire longer than 500 um of met4, or any other load on vcom.

## What was not run

- Noise: ngspice's devices are silent in transient and it has no periodic noise analysis,
  so no noise figure is given. A `.noise` run of the compensation resistor alone showed
  that the kit's res_high_po model makes its thermal noise (doc/design_review.rst).
- The runs outside CI below are of commit 6f68ce0, before the tail switches, the bias's
  second vbp leg and the longer buffer Mb, and were not run again since. Nor were `make
  tie-current`, `make tie8-current` and `make current-table` run on commit f0e17c6.
- The specification's ranges at their crossings run outside CI (`make crossings`, commit
  6f68ce0). Every limit and every project bound was met there, the decision at ss, 70 C,
  1.7 V with high resistors and capacitors in 0.748 us against the project's 1.2 us.
- The offset at ss_cold and ff_hot, and a 200-sample offset run at tt, were run outside
  CI (`make offset-record`, commit 6f68ce0): 3.18 and 2.92 mV over 30 samples, and
  3.19 mV over the 192 tt samples that finished in time (doc/runs.rst).
- Power-down was held for 100 us only outside CI (`make powerdown-record`, commit
  6f68ce0), at ff_hot: 1.02 nA after 100 us, against 1.36 nA 5 us after entry in the CI run of that commit.
- The routed sequencer was not simulated with the analog core, and the drawn core and
  the routed sequencer were not assembled into one layout.
- The cascade ran at the three sign-off corners only, not at the crossings, and its two
  cores were never drawn side by side: the joining wire is the benches' estimate.

## Open items

| Item | Reason |
|---|---|
| decision_time_fast | stretch row, missed as given above, with the attempts in doc/failures.rst |
| cascade_offset_tight | the offset of one cell against fifteen in a cascade, 4.27 mV against the project's 4 mV, outside CI, with its analysis in doc/failures.rst |
