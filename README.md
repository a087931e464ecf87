# Bagwin

Bagwin is an 8-input voltage winner-take-all macro in SKY130 for an always-on
arrhythmia classifier. It samples eight class scores, resolves the largest of them
30 mV apart with a winner follower, and latches a one-hot code. It sits behind the
analog scoring array, so power-down current and offset decide the design.

## Design

Each score (0.9 to 1.4 V from a 10 kohm source) is sampled onto a MIM capacitor
through a transmission gate. An nfet source follower Mb shifts the held level down to
vb. A matched nfet follower device Mf in every cell drives the shared node vcom, and a
pfet-input wide-range OTA compares vb with vcom and drives the gate g of its own Mf.
The winner closes a unity-gain loop with vcom equal to its vb, while every other OTA
rails its g to ground. A squarer skewed to about 0.48 V turns each g into a full-swing hot
output, and the sequencer latches the hot vector into code.

While the gates sample, a second transmission gate ties each g to its own score, so
compete starts with every g at its own level. The OTA's mirrors stay biased between
phases while two enables keep its output open, so the OTA drives g as soon
as compete rises, and no output device drives g before that. Two of the three units of
the OTA's tail are switched out from power-up until sampling ends, so through boost,
settle and sampling each OTA idles on a third of its tail; one unit joins at hold and
the other at compete. This keeps the supply current inside its limit for every score
pattern, the eight-way tie included, and the bias's vbp diode runs two unit legs so
that the bias lines still settle in time while the tails idle. The winner's g settles a
few millivolts while every loser slides down, the runner-up last. In power-down every
node sits at a rail or at its input: the sampling gates stay closed, vb is held at VSSA
with the drain of Mb opened, vcom, g and the OTA tail with the pair's well are held at
VSSA, the mirror nodes are held, and the bias lines and the boost replica nodes are
clamped. vb is also held while the bias boosts, because the tails turn on then and would
kick every vb above its level.

```
            10k       bagwin_sampler          bagwin_follower              bagwin_ota
 vin[k] ──/\/\── vin ──[TG]── vh ──┬── Mb ── vb ──────────────────────► + ┐
                          │        │   │ sink                               ├─► g ──► bagwin_squarer ──► hot[k]
                        Chold      │   ▼                 vcom ──────────► − ┘  │
                          │        │          Mf ───────┘ (shared by 8 cells)   │
                        VSSA       │           ▲ gate = g ◄─────────────────────┘
                                   │
 bagwin_bias (vbn, vbp, boost)   bagwin_ctrl (pu_b, enable, s, s_b, cmp, cmp_b, pre_b, hold)   bagwin_seq
```

| Block | View | Contents |
|---|---|---|
| bagwin_bias | xschem | reference diode, vbp mirror of two unit legs, start-up boost, power-down switches |
| bagwin_ctrl | xschem | VDDA-domain buffers for pu_b, enable, s, s_b, cmp and cmp_b, the preset control pre_b and the buffer hold; s stays high in power-down |
| bagwin_sampler | xschem | transmission gate with half-size dummies, 133 fF MIM hold capacitor, preset gate from vin to g |
| bagwin_follower | xschem | buffer Mb with its sink and holds, follower device Mf with its share of the vcom sink and the vcom hold |
| bagwin_ota | xschem | pfet-input wide-range OTA with a three-unit tail, one unit switched in at hold and one at compete, output enables, power-down holds, series RC compensation |
| bagwin_squarer | xschem | inverter skewed to 0.48 V with a steady pull-up from vbp, then an inverter |
| bagwin_cell, bagwin_array, bagwin_core | SPICE | one competitor, eight cells on vcom, the analog macro |
| bagwin_array layout | Magic Tcl | layout/bagwin_array.tcl draws the eight cells and two end dummies from the built leaf netlists |
| bagwin_bias, bagwin_ctrl layouts | Magic Tcl | layout/bagwin_bias.tcl and layout/bagwin_ctrl.tcl give each leaf's placement; layout/leaf.tcl reads the netlist and draws the rows; layout/draw.tcl holds the shapes, vias and netlist reader of every layout script |
| bagwin_core layout and LEF | Magic Tcl | layout/bagwin_core.tcl places and wires bias, ctrl and array, labels every port at the edge and writes the LEF abstract |
| bagwin_seq | SystemVerilog | sequencer, capture rank and code registers, for 8 channels or, in a cascade of two cores, 16 |
| bagwin_wta | Verilog-A | behavioural model of bagwin_core, fitted from block benches at the corner |

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V | analog core |
| VDDD, VSSD | supply | 1.7 to 1.9 V | sequencer and flip-flops, measured apart from VDDA |
| vin[7:0] | input | 0.9 to 1.4 V | class scores, each from a 10 kohm source |
| ibias | input | 1.0 uA, +-10 % | reference current sunk by the macro, open in power-down |
| clk | input | 10 MHz | sequencer clock |
| rst_n | input | | asynchronous reset, released on the clock; clears code, done and tie |
| pu | input | | power-up request; each rising edge runs one decision, and a low powers the core down at once, with or without the clock |
| code[7:0] | output | | latched hot vector, one-hot for a valid decision; kept through power-down and an aborted decision |
| done | output | | high from the copy into code until pu falls; cleared asynchronously while pu is low, so it never shows the old result after pu rises |
| tie | output | | the latched vector was not exactly one-hot |
| vcom | inout | | shared node, left open in single use |

A decision takes 3.4 us at 10 MHz: 0.2 to 0.3 us to synchronise pu, 1.0 us of settle
(boost for the first 0.4 us), 0.4 us of sampling, 0.1 us of hold, the 1.4 us compete
window and 0.2 us to latch and copy. A pu low during a decision aborts it, keeps code
and leaves done low.

Two macros make a sixteen-class winner-take-all. Their vcom pins are joined, both ibias
pins are fed from one reference through a mirror, and one sixteen-channel sequencer
(bagwin_seq with CHANNELS = 16) drives both cores from the same flip-flops and takes tie
over all sixteen bits. The datasheet's section on the cascade gives the rules.

## Results

The figures come from one run of `make signoff` on commit f0e17c6, recorded in
doc/runs.rst, which ended SIGNOFF PASS on every configuration. Every bench simulates
the whole drawn core (bias, ctrl and array), extracted with its wiring capacitance,
except the loop bench. It builds the winner from its leaf schematics and puts the wiring
capacitance read from the extracted core, coupling included, to ground on the winner's g
and vb, on its OTA's inner nets and on the shared lines vcom, vbn and vbp; the cascade's
loop bench builds its winner's core the same way. Their devices keep the leaf
schematics' junction estimates, so the drawn OTA's larger drain junctions on dp and dn,
which its dummy fingers share, are left out, and the drawn core's phase margin is several
degrees lower than the loop_stability and cascade_loop figures of these benches. Corners
are tt (1.8 V, 27 C, 1.0 uA), ss_cold (1.7 V, 0 C, 0.9 uA, high R and C) and ff_hot
(1.9 V, 70 C, 1.1 uA, low R and C).

| Row | Limit | Result | Worst at |
|---|---|---|---|
| function_typical, function_corners (system bench with the sequencer) | correct | correct at all three corners | |
| winner_30mv, winner at 0.9 V and 1.4 V | correct | correct at all six points | |
| array_winner_30mv (signoff/bagwin_array.toml) | correct | correct at all six points | |
| core_winner_30mv (signoff/bagwin_core.toml), the whole drawn core | correct | correct at all six points | |
| offset_sigma, 30 mismatch samples at tt | at most 6 mV | 3.70 mV (3.69 mV at vrest 1.4) | tt, vrest 0.9 |
| decision_time | at most 1.5 us | 0.699 us | ss_cold, vwin 1.4 |
| wake_time | at most 4 us | 3.27 us | ss_cold |
| active_current, mean over a decision | at most 60 uA | 42.9 uA | tt |
| powerdown_current | at most 200 nA | 1.72 nA | ff_hot |
| loop_stability | at least 45 deg | 52.2 deg on the loop bench | ff_hot, vwin 1.4 |
| sequencer_reset | 0 unknown outputs | 0 | |
| model_agreement, model against transistors at vwin 1.4 | within 20 % at tt | 2.09 % (model 0.568 us, transistors 0.557 us) | tt |
| sequencer_bench, bagwin_seq in d_cosim around the model | 0 failures | 0 of 166 checks | |
| flow_routing | 0 violations | 0 | |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 8.79 ns, 0.367 ns | |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 9.59 ns, 0.095 ns | |
| offset_tight (project row), the offset row's run | at most 4 mV at tt | 3.70 mV, 3.69 mV | tt, vrest 0.9 |
| decision_worst (project row) | at most 0.8 us at every corner | 0.699 us | ss_cold, vwin 1.4 |
| model_decision (project row), the model's own decision time | at most 0.6 us at tt | 0.568 us | tt |
| bias_settle (project row) | at most 1.0 us | 0.899 us | ss_cold |
| phase_current (project row), largest phase mean, scores 30 mV apart | at most 60 uA at tt | 57.9 uA (compete) | tt |
| active_current_tie (project row), eight equal scores at 0.9, 1.15 and 1.4 V | at most 60 uA at tt | 57.3 uA (56.5, 55.6 uA) | tt, vwin 0.9 |
| active_current_crowd (project row), seven scores 30 mV under the winner at 0.9 and 1.4 V | at most 60 uA at tt | 53.0 uA (51.3 uA) | tt, vwin 0.9 |
| winner_tail_* (project rows), 1.4 V winner's tail Vsd | 0.12, 0.13, 0.14 V | 0.174, 0.323, 0.497 V | ss_cold |
| output_pfet_* (project rows), 1.4 V winner's OTA output pfet Vsd | 0.25, 0.275, 0.305 V | 0.298, 0.404, 0.511 V | ss_cold |
| runnerup_sink_* (project rows), 0.87 V runner-up's sink Vds | 0.175, 0.19, 0.205 V | 0.199, 0.218, 0.243 V | ss_cold |
| decision_time_fast (stretch) | at most 0.3 us | 0.557 us, missed | tt, vwin 1.4 |
| resolution_15mv (stretch) | correct in every sample | 30 of 30 samples correct, each with the winner on channel 0; with the winner on another channel a 15 mV decision can end in a tie | tt, vwin 1.15 |

The cascade of two cores on one vcom has rows of its own, each met at every corner where
it runs, with the references split 5 % both ways round:

| Cascade row | Bound | Result | Worst at |
|---|---|---|---|
| cascade_function, two extracted cores with the sixteen-channel sequencer | correct | correct at all six points | |
| cascade_decision, compete to a valid sixteen-bit one-hot code at 30 mV | at most 1.5 us | 0.768 us | ss_cold, vwin 1.4, split 1 |
| cascade_winner_tail_*, 1.4 V winner's tail Vsd | 0.12, 0.13, 0.14 V | 0.174, 0.323, 0.497 V | ss_cold |
| cascade_output_pfet_*, 1.4 V winner's output pfet Vsd | 0.25, 0.275, 0.305 V | 0.266, 0.369, 0.472 V | ss_cold |
| cascade_runnerup_sink_*, 0.87 V runner-up's sink Vds in the other core | 0.175, 0.19, 0.205 V | 0.198, 0.217, 0.242 V | ss_cold |
| cascade_loop, phase margin with sixteen cells and the joining wire | at least 45 deg | 49.8 deg on the cascade's loop bench | ff_hot, vwin 1.4 |
| cascade_model_agreement, two models on one vcom against two extracted cores | within 20 % at tt | 2.95 % (model 0.592 us, transistors 0.610 us) | tt |
| cascade_sequencer, sixteen-channel bagwin_seq against two models | 0 failures | 0 of 246 checks | |
| cascade_reset, sixteen-channel outputs unknown after reset | 0 | 0 | |
| cascade_flow_routing | 0 violations | 0 | |
| cascade_flow_setup_slow, cascade_flow_hold_slow | at least 0 ns | 8.80 ns, 0.305 ns | |
| cascade_flow_setup_fast, cascade_flow_hold_fast | at least 0 ns | 9.59 ns, 0.085 ns | |

The drawn array and the whole drawn core pass DRC and LVS, the core's LEF passes
signoff's lef check, and both layout faults are caught. The energy of one
decision is 239 pJ at tt (192 at ss_cold, 295 at ff_hot). Eight equal scores at 1.15 V,
the worst pattern, draw 56.4 uA over a decision at tt on the system bench (48.4 uA at
ss_cold, 65.4 uA at ff_hot; `make tie8-current`, commit cabcbce, not run again since).
The crossing runs outside CI (`make crossings`, commit 6f68ce0, not run again since) met
every limit and every project bound. doc/datasheet.md gives every row with its source and
run, the main curves, and how two macros are joined in a cascade.

One project bound stands open in signoff/pending. The offset of one cell against the
fifteen others of a cascade, run outside CI by `make cascade-offset`, reads 4.27 mV over
30 samples at tt against the project's 4 mV, while it meets the specification's 6 mV.
doc/failures.rst gives what is known of its cause.

## Use

On a fresh machine with the tools listed below, two commands do all set-up:

```
make demo    # one decision at tt: prints the code, the decision time and the currents
make test    # the Python and logic tests, then the whole sign-off
```

`make test` runs the project's sign-off, `signoff`, whole on every configuration:
signoff/bagwin_array.toml (kind analog: DRC, LVS and extraction of the drawn array, with
array_winner_30mv), signoff/bagwin_core.toml (kind analog: DRC, LVS, extraction and the
LEF abstract of the whole drawn core, with core_winner_30mv) and signoff/bagwin.toml
(every other row, on the whole extracted core).
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which the run prints. SIGNOFF
FAIL fails the build.

Tools the project needs: `signoff`, ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF,
xschem, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and
Yosys, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest.
`.ci/run` installs the Debian and Python packages and checks that the rest is present.

Targets outside CI:

| Target | Runs |
|---|---|
| `make flow` | the stock OpenROAD flow on bagwin_seq alone, into build/flow |
| `make resolution SIGMA_MV=...` | the model over separations of 2 to 40 mV with offset draws of the given sigma, into build/resolution |
| `make plots` | the runs behind the datasheet's curves, then doc/plots.py (needs matplotlib, and KLayout's Python module in `$PYTHON_EXE` for the layout) |
| `make crossings` | the benches at the crossings of the specification's ranges |
| `make powerdown-record` | 100 us of power-down at ff_hot |
| `make offset-budget` | each device group's share of the offset at tt, from the operating point and the kit's mismatch |
| `make offset-record` | the offset bench with 200 mismatch samples at tt and 30 at ss_cold and ff_hot |
| `make tie-current` | the system bench at every corner with the two highest scores equal |
| `make tie8-current` | the system bench at every corner with all eight scores equal at 1.15 V |
| `make current-table` | the VDDA current by block and phase at tt, for the staggered scores and the tie of eight |
| `make flow16` | the stock OpenROAD flow on the sixteen-channel bagwin_seq of a cascade, into build/flow16 |
| `make cascade-record` | the cascade system bench with the winner in either core at both ends of the score range, every contender in one core, pu falling in compete, and one decision with core b left powered down |
| `make cascade-offset` | the offset of one cell against the fifteen others of a cascade, 30 mismatch samples at tt |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written levels above the leaves |
| rtl/ | sequencer and its make rules |
| model/ | Verilog-A model bagwin_wta, its fit and bench, and the resolution sweep |
| flow/ | OpenROAD flow script and constraints for bagwin_seq |
| layout/ | Magic Tcl scripts of the drawn array, the bias and ctrl leaves and the core, their shared drawing helpers, and the plot script |
| benches/ | ngspice benches run by signoff; crossings/ and cascade/ hold the configurations of runs outside CI |
| measure/ | Python measurements that the benches call |
| tests/ | pytest and Icarus tests; cases/ holds their inputs |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet and its plot script, design review, failures and run records |
