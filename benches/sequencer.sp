Bagwin sequencer bench: bagwin_seq in d_cosim around the bagwin_wta model
.include $ROOT/benches/lib/bench_parts.spice

* STIMULUS
* benches/sequencer.py writes the clock, reset, pu and score waveforms of every case
* into stimulus.spice in the run folder, with t_stop.
.include stimulus.spice

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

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

* CLOCK, RESET AND POWER-UP REQUEST
xclk clk_source 0 0 VDDD VDDD clk sky130_fd_sc_hd__buf_2
xrst rst_source 0 0 VDDD VDDD rst_n sky130_fd_sc_hd__buf_2
xpu pu_source 0 0 VDDD VDDD pu sky130_fd_sc_hd__buf_2

* SEQUENCER
* The Icarus shim maps each vector MSB first. Bridge and d_cosim delays are set here,
* because XSPICE would give them 1 ns each.
aclk [clk rst_n pu] [dclk drst_n dpu] vddd_in
ahot [hot7 hot6 hot5 hot4 hot3 hot2 hot1 hot0] [dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0] vdda_in
aseq [dclk drst_n dpu dhot7 dhot6 dhot5 dhot4 dhot3 dhot2 dhot1 dhot0]
+ [dana_pu dana_boost dana_sample dana_compete dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ sequencer
actl [dana_pu dana_boost dana_sample dana_compete] [ana_pu ana_boost ana_sample ana_compete] vddd_out
ares [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dtie]
+ [code7 code6 code5 code4 code3 code2 code1 code0 done tie] vddd_out
* ngspice lowercases the path in sim_args, so the image is copied into the run folder.
.model sequencer d_cosim simulation="ivlng" sim_args=["./bagwin_seq.vvp"] delay=0.3n
.model vddd_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.1n fall_delay=0.1n
.model vdda_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n
.model vddd_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=0.3n t_fall=0.3n

* CONTROL BUFFERS
xbuf_pu ana_pu 0 0 VDDD VDDD core_pu sky130_fd_sc_hd__buf_2
xbuf_boost ana_boost 0 0 VDDD VDDD core_boost sky130_fd_sc_hd__buf_2
xbuf_sample ana_sample 0 0 VDDD VDDD core_sample sky130_fd_sc_hd__buf_2
xbuf_compete ana_compete 0 0 VDDD VDDD core_compete sky130_fd_sc_hd__buf_2

* CORE MODEL
ncore VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias core_pu core_boost core_sample core_compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom wta
.model wta bagwin_wta

* HOT LOADS
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads

.control
set num_threads=1
* XSPICE cuts trtol to 1 wherever bridges stand. Set it back to the default 7 and step at
* 10 ns, since the checks read logic levels 10 ns or more from any edge, and the run is
* then twice as fast.
set xtrtol=7
save v(pu) v(clk) v(ana_pu) v(ana_boost) v(ana_sample) v(ana_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
tran 10n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata sequencer.txt v(pu) v(clk) v(ana_pu) v(ana_boost) v(ana_sample) v(ana_compete) v(done) v(tie)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
.endc
.end
