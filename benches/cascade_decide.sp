Bagwin cascade decide bench: two cores on one vcom, one decision timed as the sequencer times it
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=1.4 step_mv=30 split=1 winner_b=0 b_down=0

* SCORES
* The winner stands in core a (winner_b=0) or core b (winner_b=1), on inner channel 3
* above 1.2 V and on end channel 0 otherwise. The runner-up sits one step below it on the
* same channel of the other core, and the rest are staggered by rank, never more than
* seven steps down, so that no score falls further below the range than on the decide bench.
.param inner={vwin > 1.2 ? 1 : 0}
.param step={step_mv*1m}
.csparam inner_c={inner}
.csparam winner_b_c={winner_b}
.func level(rank) {vwin - step*min(rank, 7)}
.func rank_a(inner_rank, end_rank) {(inner ? inner_rank : end_rank) + winner_b}
.func rank_b(inner_rank, end_rank) {(inner ? inner_rank : end_rank) + 1 - winner_b}
xscores_a score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={level(rank_a(12, 0))} level1={level(rank_a(8, 2))} level2={level(rank_a(4, 4))}
+ level3={level(rank_a(0, 6))} level4={level(rank_a(2, 8))} level5={level(rank_a(6, 10))}
+ level6={level(rank_a(10, 12))} level7={level(rank_a(14, 14))}
+ t_start=20n nudge={winner_b ? 0 : 5m} nudge_channel={inner ? 3 : 0} t_nudge=4.3u
xscores_b score8 score9 score10 score11 score12 score13 score14 score15
+ vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 0 bench_scores
+ level0={level(rank_b(12, 0))} level1={level(rank_b(8, 2))} level2={level(rank_b(4, 4))}
+ level3={level(rank_b(0, 6))} level4={level(rank_b(2, 8))} level5={level(rank_b(6, 10))}
+ level6={level(rank_b(10, 12))} level7={level(rank_b(14, 14))}
+ t_start=20n nudge={winner_b ? 5m : 0} nudge_channel={inner ? 3 : 0} t_nudge=4.3u

* SUPPLIES AND REFERENCE
* Each core has its own VDDA source, so that each supply current can be read apart.
vdda_a VDDA_A 0 {vdd}
vdda_b VDDA_B 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA_A VDDA_B vref ibias_a ibias_b bench_reference_pair split={split}

* CONTROLS
* The decide bench's timing, one buffer per control driving both cores, as one sequencer
* does in a cascade.
xpu pu VDDD 0 bench_control t_rise=0.1u t_fall=5.0u
* Core b's pu has a buffer of its own. b_down=1 holds it low through the run, to show what
* a cascade does with one core left powered down, which is not a supported use.
xpu_b pu_core_b VDDD 0 bench_control t_rise={b_down ? 10u : 0.1u} t_fall={b_down ? 11u : 5.0u}
xboost boost VDDD 0 bench_control t_rise=0.1u t_fall=0.5u
xsample sample VDDD 0 bench_control t_rise=0.1u t_fall=1.5u t_rise2=4.0u t_fall2=5.0u
xcompete compete VDDD 0 bench_control t_rise=1.6u t_fall=4.9u

* CORES
xcore_a VDDA_A 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias_a pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core
xcore_b VDDA_B 0 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 ibias_b pu_core_b boost sample compete
+ hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 vcom_b bagwin_core
xwire vcom vcom_b bench_vcom_wire
xloads_a hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads
xloads_b hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 VDDD 0 bench_hot_loads

.control
set num_threads=1
save v(pu) i(vdda_a) i(vdda_b) v(compete) v(sample) v(vcom) v(vcom_b)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)
+ v(score8) v(score9) v(score10) v(score11) v(score12) v(score13) v(score14) v(score15)
+ v(VDDA_A) v(VDDA_B) v(vin0) v(vin3) v(vin8) v(vin11)
+ v(xcore_a.xarray.xcell0_g) v(xcore_a.xarray.xcell3_g) v(xcore_a.xarray.xcell3_xota_tail)
+ v(xcore_b.xarray.xcell0_g) v(xcore_b.xarray.xcell3_g) v(xcore_b.xarray.xcell3_xota_tail)
+ v(xcore_a.xarray.xcell0_vb) v(xcore_b.xarray.xcell0_vb)
tran 2n 4.95u
set wr_singlescale
set wr_vecnames
wrdata cascade_decide.txt v(pu) i(vdda_a) i(vdda_b) v(compete) v(sample) v(vcom) v(vcom_b)
+ v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(hot8) v(hot9) v(hot10) v(hot11) v(hot12) v(hot13) v(hot14) v(hot15)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)
+ v(score8) v(score9) v(score10) v(score11) v(score12) v(score13) v(score14) v(score15)

* WINNER'S HEADROOM
* Read 50 ns before the end of the judged window, for the inner winner at vwin 1.4 (its
* tail and output pfet) and for the end winner at 0.9 (the runner-up's buffer sink, on
* channel 0 of the other core).
if inner_c > 0
  if winner_b_c > 0
    let tail_vsd = v(VDDA_B) - v(xcore_b.xarray.xcell3_xota_tail)
    let output_vsd = v(VDDA_B) - v(xcore_b.xarray.xcell3_g)
    let g_minus_vin = v(xcore_b.xarray.xcell3_g) - v(vin11)
  else
    let tail_vsd = v(VDDA_A) - v(xcore_a.xarray.xcell3_xota_tail)
    let output_vsd = v(VDDA_A) - v(xcore_a.xarray.xcell3_g)
    let g_minus_vin = v(xcore_a.xarray.xcell3_g) - v(vin3)
  end
  meas tran winner_tail_vsd_v find tail_vsd at=2.95u
  meas tran output_pfet_vsd_v find output_vsd at=2.95u
else
  if winner_b_c > 0
    let g_minus_vin = v(xcore_b.xarray.xcell0_g) - v(vin8)
    meas tran runnerup_sink_vds_v find v(xcore_a.xarray.xcell0_vb) at=2.95u
  else
    let g_minus_vin = v(xcore_a.xarray.xcell0_g) - v(vin0)
    meas tran runnerup_sink_vds_v find v(xcore_b.xarray.xcell0_vb) at=2.95u
  end
end
meas tran g_minus_vin_v find g_minus_vin at=2.95u
.endc
.end
