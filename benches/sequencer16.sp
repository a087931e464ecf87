Bagwin cascade sequencer bench: bagwin_seq at sixteen channels in d_cosim around two bagwin_wta models
.include $ROOT/benches/lib/bench_parts.spice

* STIMULUS
* benches/sequencer.py writes the clock, reset, pu and score waveforms of every case
* into stimulus.spice in the run folder, with t_stop.
.include stimulus.spice

* SUPPLIES AND REFERENCE
* One reference feeds both cores through the pair mirror, here without its ratio error.
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA VDDA vref ibias_a ibias_b bench_reference_pair split=0

* SCORES
* Each score comes through the 10 kohm source impedance of the scoring array.
rscore0 score0 vin0 10k
rscore1 score1 vin1 10k
rscore2 score2 vin2 10k
rscore3 score3 vin3 10k
rscore4 score4 vin4 10k
rscore5 score5 vin5 10k
rscore6 score6 vin6 10k
rscore7 score7 vin7 10k
rscore8 score8 vin8 10k
rscore9 score9 vin9 10k
rscore10 score10 vin10 10k
rscore11 score11 vin11 10k
rscore12 score12 vin12 10k
rscore13 score13 vin13 10k
rscore14 score14 vin14 10k
rscore15 score15 vin15 10k

* CLOCK, RESET AND POWER-UP REQUEST
xclk clk_source 0 0 VDDD VDDD clk sky130_fd_sc_hd__buf_2
xrst rst_source 0 0 VDDD VDDD rst_n sky130_fd_sc_hd__buf_2
xpu pu_source 0 0 VDDD VDDD pu sky130_fd_sc_hd__buf_2

* SEQUENCER
* The Icarus shim maps each vector MSB first. Bridge and d_cosim delays are set here,
* because XSPICE would give them 1 ns each.
aclk [clk rst_n pu] [dclk drst_n dpu] vddd_in
ahot [hot15 hot14 hot13 hot12 hot11 hot10 hot9 hot8 hot7 hot6 hot5 hot4 hot3 hot2 hot1 hot0]
+ [dhot15 dhot14 dhot13 dhot12 dhot11 dhot10 dhot9 dhot8 dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0] vdda_in
aseq [dclk drst_n dpu dhot15 dhot14 dhot13 dhot12 dhot11 dhot10 dhot9 dhot8 dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0]
+ [dana_pu dana_boost dana_sample dana_compete dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ sequencer
actl [dana_pu dana_boost dana_sample dana_compete] [ana_pu ana_boost ana_sample ana_compete] vddd_out
ares [dcode15 dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ [code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done tie] vddd_out
* ngspice lowercases the path in sim_args, so the image is copied into the run folder.
.model sequencer d_cosim simulation="ivlng" sim_args=["./bagwin_seq16.vvp"] delay=0.3n
.model vddd_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
.model vdda_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
.model vddd_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=0.3n t_fall=0.3n

* CONTROL BUFFERS
* The same four sequencer outputs drive a set of kit buffers at each core.
xbuf_a_pu ana_pu 0 0 VDDD VDDD core_a_pu sky130_fd_sc_hd__buf_2
xbuf_a_boost ana_boost 0 0 VDDD VDDD core_a_boost sky130_fd_sc_hd__buf_2
xbuf_a_sample ana_sample 0 0 VDDD VDDD core_a_sample sky130_fd_sc_hd__buf_2
xbuf_a_compete ana_compete 0 0 VDDD VDDD core_a_compete sky130_fd_sc_hd__buf_2
xbuf_b_pu ana_pu 0 0 VDDD VDDD core_b_pu sky130_fd_sc_hd__buf_2
xbuf_b_boost ana_boost 0 0 VDDD VDDD core_b_boost sky130_fd_sc_hd__buf_2
xbuf_b_sample ana_sample 0 0 VDDD VDDD core_b_sample sky130_fd_sc_hd__buf_2
xbuf_b_compete ana_compete 0 0 VDDD VDDD core_b_compete sky130_fd_sc_hd__buf_2

* CORE MODELS
* Channels 0-7 on the first core and 8-15 on the second, their vcom pins on one node.
ncore_a VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias_a core_a_pu core_a_boost core_a_sample core_a_compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom wta
ncore_b VDDA 0 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 ibias_b core_b_pu core_b_boost core_b_sample core_b_compete
+ hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 vcom wta
.model wta bagwin_wta

* HOT LOADS
xloads_a hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads
xloads_b hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 VDDD 0 bench_hot_loads

.control
set num_threads=1
* XSPICE cuts trtol to 1 wherever bridges stand. Set it back to the default 7 and step at
* 10 ns, since the checks read logic levels 10 ns or more from any edge.
set xtrtol=7
save v(pu) v(clk) v(ana_pu) v(ana_boost) v(ana_sample) v(ana_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
tran 10n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata sequencer.txt v(pu) v(clk) v(ana_pu) v(ana_boost) v(ana_sample) v(ana_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
.endc
.end
