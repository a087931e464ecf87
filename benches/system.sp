Bagwin system bench: bagwin_core with bagwin_seq in d_cosim, one decision then power-down

.include $ROOT/spice/bagwin_array.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=1.15 step=0.03 down_us=9 tie=0
.param t_down={down_us*1u}
.csparam t_stop={5.032u + t_down}

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* SCORES
* Winner on channel 3, the others 30 mV apart in order of distance. With tie=1,
* channels 2 and 5 both take the winner's level and channel 3 drops one step, so the
* two highest scores are exactly equal, as in the sequencer bench's exact tie.
* step=0 puts all eight scores at vwin, the worst pattern for the supply current.
.param below2={tie ? 0 : 1} below3={tie ? 1 : 0} below5={tie ? 0 : 4}
.param spacing={step}
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={vwin - 5 * spacing} level1={vwin - 3 * spacing} level2={vwin - below2 * spacing} level3={vwin - below3 * spacing}
+ level4={vwin - 2 * spacing} level5={vwin - below5 * spacing} level6={vwin - 6 * spacing} level7={vwin - 7 * spacing}
+ t_start=50n

* CLOCK, RESET AND POWER-UP REQUEST
vclk clk_source 0 PULSE(0 {vddd} 0 2n 2n 48n 100n)
xclk clk_source 0 0 VDDD VDDD clk sky130_fd_sc_hd__buf_2
vrst rst_n 0 PWL(0 0 350n 0 352n {vddd})
* pu falls after the decision and leaves down_us of power-down.
vpu pu 0 PWL(0 0 1.03u 0 1.032u {vddd} 5.03u {vddd} 5.032u 0)

* SEQUENCER
* The Icarus shim maps each vector MSB first. Bridge and d_cosim delays are set here,
* because XSPICE would give them 1 ns each.
aclk [clk rst_n pu] [dclk drst_n dpu] vddd_in
ahot [hot7 hot6 hot5 hot4 hot3 hot2 hot1 hot0] [dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0] vdda_in
aseq [dclk drst_n dpu dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0]
+ [dana_pu dana_boost dana_sample dana_compete dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ sequencer
actl [dana_pu dana_boost dana_sample dana_compete] [seq_pu seq_boost seq_sample seq_compete] vddd_out
ares [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ [code7 code6 code5 code4 code3 code2 code1 code0 done tie] vddd_out
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bagwin_seq.vvp"] delay=0.3n
.model vddd_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
.model vdda_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
.model vddd_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=0.3n t_fall=0.3n

* CONTROL BUFFERS
xbuf_pu seq_pu 0 0 VDDD VDDD core_pu sky130_fd_sc_hd__buf_2
xbuf_boost seq_boost 0 0 VDDD VDDD core_boost sky130_fd_sc_hd__buf_2
xbuf_sample seq_sample 0 0 VDDD VDDD core_sample sky130_fd_sc_hd__buf_2
xbuf_compete seq_compete 0 0 VDDD VDDD core_compete sky130_fd_sc_hd__buf_2

* CORE
xcore VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias core_pu core_boost core_sample core_compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core

* HOT LOADS
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads

.control
set num_threads=1
save v(pu) v(core_pu) v(core_boost) v(core_sample) v(core_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7) i(vdda)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
tran 2n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata system.txt v(pu) v(core_pu) v(core_boost) v(core_sample) v(core_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7) i(vdda)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
.endc
.end
