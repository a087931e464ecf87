Bagwin cascade system bench: two cores on one vcom with the sixteen-channel bagwin_seq in d_cosim
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=1.4 step_mv=30 split=1 winner_b=0 pattern=0 abort=0 down_us=0.5
.param step={step_mv*1m}
.param t_again={abort ? 5.23u : 5.1u} t_abort={abort ? 7.43u : 5.2u} pu_again={abort ? vddd : 0}
.param t_down={down_us*1u}
.csparam t_stop={(abort ? 7.432u : 5.032u) + t_down}

* SCORES
* pattern 0 is the cascade decide bench's: the winner in core a (winner_b=0) or core b
* (winner_b=1), on inner channel 3 above 1.2 V and on end channel 0 otherwise, the
* runner-up one step below it on the same channel of the other core, and the rest
* staggered by rank, never more than seven steps down. pattern 1 puts every contender in
* the winner's core, staggered as the single system bench does with the winner on
* channel 3, and holds all eight scores of the other core one step below the winner.
.param inner={vwin > 1.2 ? 1 : 0}
.func score_a(inner_rank, end_rank, single_rank) {pattern == 1 ? vwin - step*(winner_b ? 1 : single_rank)
+ : vwin - step*min((inner ? inner_rank : end_rank) + winner_b, 7)}
.func score_b(inner_rank, end_rank, single_rank) {pattern == 1 ? vwin - step*(winner_b ? single_rank : 1)
+ : vwin - step*min((inner ? inner_rank : end_rank) + 1 - winner_b, 7)}

* With abort=1 the runner-up's channel of the other core rises two steps before the
* second decision, so a result latched despite the abort would show as a new code.
.param runner_channel={pattern == 1 ? 3 : (inner ? 3 : 0)}
.param lift={abort ? 2*step : 0}
xscores_a score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={score_a(12, 0, 5)} level1={score_a(8, 2, 3)} level2={score_a(4, 4, 1)} level3={score_a(0, 6, 0)}
+ level4={score_a(2, 8, 2)} level5={score_a(6, 10, 4)} level6={score_a(10, 12, 6)} level7={score_a(14, 14, 7)}
+ t_start=50n nudge={winner_b ? lift : 0} nudge_channel={runner_channel} t_nudge=5.1u
xscores_b score8 score9 score10 score11 score12 score13 score14 score15
+ vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 0 bench_scores
+ level0={score_b(12, 0, 5)} level1={score_b(8, 2, 3)} level2={score_b(4, 4, 1)} level3={score_b(0, 6, 0)}
+ level4={score_b(2, 8, 2)} level5={score_b(6, 10, 4)} level6={score_b(10, 12, 6)} level7={score_b(14, 14, 7)}
+ t_start=50n nudge={winner_b ? 0 : lift} nudge_channel={runner_channel} t_nudge=5.1u

* SUPPLIES AND REFERENCE
* Each core has its own VDDA source, which also carries its share of the reference.
vdda_a VDDA_A 0 {vdd}
vdda_b VDDA_B 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA_A VDDA_B vref ibias_a ibias_b bench_reference_pair split={split}

* CLOCK, RESET AND POWER-UP REQUEST
* One decision, then pu falls at 5.03 us and down_us of power-down follows. With abort=1
* pu rises again at 5.23 us and falls at 7.43 us, 0.43 us into the second compete, with
* both cores still competing. pu falls 0.6 us after the cores power down, as on the
* single system bench: at 4.53 us, while the cores still settled, ngspice stepped back
* behind the co-simulation at ss_cold and the run stopped on a time reversal.
vclk clk_source 0 PULSE(0 {vddd} 0 2n 2n 48n 100n)
xclk clk_source 0 0 VDDD VDDD clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 PWL(0 0 350n 0 352n {vddd})
vpu pu 0 PWL(0 0 1.03u 0 1.032u {vddd} 5.03u {vddd} 5.032u 0
+ {t_again} 0 {t_again + 2n} {pu_again} {t_abort} {pu_again} {t_abort + 2n} 0)

* SEQUENCER
* Sixteen channels, hot15 first in the input vector and code15 first in the output.
aclk [clk rst_n pu] [dclk drst_n dpu] vddd_in
ahot [hot15 hot14 hot13 hot12 hot11 hot10 hot9 hot8 hot7 hot6 hot5 hot4 hot3 hot2 hot1 hot0]
+ [dhot15 dhot14 dhot13 dhot12 dhot11 dhot10 dhot9 dhot8 dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0] vdda_in
aseq [dclk drst_n dpu dhot15 dhot14 dhot13 dhot12 dhot11 dhot10 dhot9 dhot8
+ dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0]
+ [dana_pu dana_boost dana_sample dana_compete dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ sequencer
actl [dana_pu dana_boost dana_sample dana_compete] [seq_pu seq_boost seq_sample seq_compete] vddd_out
ares [dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ [code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 done tie] vddd_out
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bagwin_seq16.vvp"] delay=0.3n
.model vddd_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
.model vdda_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
.model vddd_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=0.3n t_fall=0.3n

* CONTROL BUFFERS
* One buffer per control drives the pins of both cores.
xbuf_pu seq_pu 0 0 VDDD VDDD core_pu sky130_fd_sc_hd__buf_2
xbuf_boost seq_boost 0 0 VDDD VDDD core_boost sky130_fd_sc_hd__buf_2
xbuf_sample seq_sample 0 0 VDDD VDDD core_sample sky130_fd_sc_hd__buf_2
xbuf_compete seq_compete 0 0 VDDD VDDD core_compete sky130_fd_sc_hd__buf_2

* CORES
xcore_a VDDA_A 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias_a core_pu core_boost core_sample core_compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core
xcore_b VDDA_B 0 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 ibias_b core_pu core_boost core_sample core_compete
+ hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 vcom_b bagwin_core
xwire vcom vcom_b bench_vcom_wire

* HOT LOADS
xloads_a hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads
xloads_b hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 VDDD 0 bench_hot_loads

.control
set num_threads=1
save v(pu) v(core_pu) v(core_boost) v(core_sample) v(core_compete) v(done) v(tie) v(vcom)
+ i(vdda_a) i(vdda_b)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)
+ v(score8) v(score9) v(score10) v(score11) v(score12) v(score13) v(score14) v(score15)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
tran 2n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata cascade.txt v(pu) v(core_pu) v(core_boost) v(core_sample) v(core_compete) v(done) v(tie) v(vcom)
+ i(vdda_a) i(vdda_b)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)
+ v(score8) v(score9) v(score10) v(score11) v(score12) v(score13) v(score14) v(score15)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
.endc
.end
