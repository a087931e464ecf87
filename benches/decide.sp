Bagwin decide bench: one decision with the controls timed as the sequencer times them
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=0.9 step_mv=30 pattern=0

* SCORES
* A winner above 1.2 V sits on inner channel 3, otherwise on end channel 0.
* pattern 0 staggers the others by rank, one step apart. pattern 1 is a tie of
* all eight at vwin, and pattern 2 a crowd of seven one step below the winner.
.param inner={vwin > 1.2 ? 1 : 0}
.param step={step_mv*1m}
.csparam inner_c={inner}
.func below(rank) {pattern == 1 ? 0 : (pattern == 2 ? min(rank, 1) : rank)}
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={vwin - step*below(inner ? 6 : 0)}
+ level1={vwin - step*below(inner ? 4 : 1)}
+ level2={vwin - step*below(inner ? 2 : 2)}
+ level3={vwin - step*below(inner ? 0 : 3)}
+ level4={vwin - step*below(inner ? 1 : 4)}
+ level5={vwin - step*below(inner ? 3 : 5)}
+ level6={vwin - step*below(inner ? 5 : 6)}
+ level7={vwin - step*below(inner ? 7 : 7)}
+ t_start=20n nudge=5m nudge_channel={inner ? 3 : 0} t_nudge=4.3u

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* CONTROLS
* Sequencer timing at 10 MHz from the rise of pu: settle 1.0 us with boost for the
* first 0.4 us, sample 0.4 us (the gates conduct through both), hold 0.1 us and the
* judged 1.4 us of compete. Compete then stays high for 1 us more, so that a decision later than the
* window still gets its time, and the gates close again at 4.0 us, so that the winner's
* 5 mV nudge at 4.3 us reaches vcom through its closed loop before compete falls.
xpu pu VDDD 0 bench_control t_rise=0.1u t_fall=5.0u
xboost boost VDDD 0 bench_control t_rise=0.1u t_fall=0.5u
xsample sample VDDD 0 bench_control t_rise=0.1u t_fall=1.5u t_rise2=4.0u t_fall2=5.0u
xcompete compete VDDD 0 bench_control t_rise=1.6u t_fall=4.9u

* MACRO
xcore VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads

.control
set num_threads=1
save v(pu) i(vdda) v(compete) v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7) v(vcom)
+ v(VDDA) v(vin0) v(vin3) v(xcore.xarray.xcell0_g) v(xcore.xarray.xcell1_g) v(xcore.xarray.xcell2_g)
+ v(xcore.xarray.xcell3_g) v(xcore.xarray.xcell4_g) v(xcore.xarray.xcell5_g) v(xcore.xarray.xcell6_g)
+ v(xcore.xarray.xcell7_g)
+ v(xcore.xarray.xcell0_xota_tail) v(xcore.xarray.xcell3_xota_tail) v(xcore.xarray.xcell1_vb) v(sample)
tran 2n 4.95u
set wr_singlescale
set wr_vecnames
wrdata decide.txt v(pu) i(vdda) v(compete) v(sample) v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7) v(vcom)
+ v(xcore.xarray.xcell0_g) v(xcore.xarray.xcell1_g) v(xcore.xarray.xcell2_g) v(xcore.xarray.xcell3_g)
+ v(xcore.xarray.xcell4_g) v(xcore.xarray.xcell5_g) v(xcore.xarray.xcell6_g) v(xcore.xarray.xcell7_g)

* WINNER'S HEADROOM
* Inner nets carry the extracted array's flat names, so these lines need the layout.
* Read 50 ns before the end of the judged compete window. The tail and the output pfet
* (VDDA to g) are printed for the inner winner at vwin 1.4, and the runner-up's buffer
* sink for the end winner at 0.9.
if inner_c > 0
  let tail_vsd = v(VDDA) - v(xcore.xarray.xcell3_xota_tail)
  let output_vsd = v(VDDA) - v(xcore.xarray.xcell3_g)
  let g_minus_vin = v(xcore.xarray.xcell3_g) - v(vin3)
  meas tran winner_tail_vsd_v find tail_vsd at=2.95u
  meas tran output_pfet_vsd_v find output_vsd at=2.95u
else
  let g_minus_vin = v(xcore.xarray.xcell0_g) - v(vin0)
  meas tran runnerup_sink_vds_v find v(xcore.xarray.xcell1_vb) at=2.95u
end
meas tran g_minus_vin_v find g_minus_vin at=2.95u
.endc
.end
