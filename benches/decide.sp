Bagwin decide bench: one decision with the controls timed as the sequencer times them
.include $ROOT/spice/bagwin_cell.spice
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=0.9 step_mv=30

* SCORES
* A winner above 1.2 V sits on inner channel 3, otherwise on end channel 0.
* Rank r puts a score r steps below the winner.
.param inner={vwin > 1.2 ? 1 : 0}
.param step={step_mv*1m}
.csparam inner_c={inner}
.param level0={vwin - step*(inner ? 6 : 0)}
.param level1={vwin - step*(inner ? 4 : 1)}
.param level2={vwin - step*(inner ? 2 : 2)}
.param level3={vwin - step*(inner ? 0 : 3)}
.param level4={vwin - step*(inner ? 1 : 4)}
.param level5={vwin - step*(inner ? 3 : 5)}
.param level6={vwin - step*(inner ? 5 : 6)}
.param level7={vwin - step*(inner ? 7 : 7)}
vscore0 score0 0 pwl(0 0 20n 0 30n {level0})
vscore1 score1 0 pwl(0 0 20n 0 30n {level1})
vscore2 score2 0 pwl(0 0 20n 0 30n {level2})
vscore3 score3 0 pwl(0 0 20n 0 30n {level3})
vscore4 score4 0 pwl(0 0 20n 0 30n {level4})
vscore5 score5 0 pwl(0 0 20n 0 30n {level5})
vscore6 score6 0 pwl(0 0 20n 0 30n {level6})
vscore7 score7 0 pwl(0 0 20n 0 30n {level7})
rscore0 score0 vin0 10k
rscore1 score1 vin1 10k
rscore2 score2 vin2 10k
rscore3 score3 vin3 10k
rscore4 score4 vin4 10k
rscore5 score5 vin5 10k
rscore6 score6 vin6 10k
rscore7 score7 vin7 10k

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* CONTROLS
* Sequencer timing at 10 MHz from the rise of pu: settle 1.0 us with boost for the
* first 0.4 us and the gates closed, sample 0.4 us, hold 0.1 us, compete 1.4 us and
* the 0.2 us latch and copy.
xpu pu VDDD 0 bench_control t_rise=0.1u t_fall=3.3u
xboost boost VDDD 0 bench_control t_rise=0.1u t_fall=0.5u
xsample sample VDDD 0 bench_control t_rise=0.1u t_fall=1.5u
xcompete compete VDDD 0 bench_control t_rise=1.6u t_fall=3.2u

* MACRO
xcore VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core
xload0 hot0 VDDD 0 bench_hot_load
xload1 hot1 VDDD 0 bench_hot_load
xload2 hot2 VDDD 0 bench_hot_load
xload3 hot3 VDDD 0 bench_hot_load
xload4 hot4 VDDD 0 bench_hot_load
xload5 hot5 VDDD 0 bench_hot_load
xload6 hot6 VDDD 0 bench_hot_load
xload7 hot7 VDDD 0 bench_hot_load

.control
set num_threads=1
save v(compete) v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)
+ v(VDDA) v(vin0) v(vin3) v(xcore.xarray.xcell0.g) v(xcore.xarray.xcell3.g)
+ v(xcore.xarray.xcell0.xota.tail) v(xcore.xarray.xcell3.xota.tail)
tran 2n 3.1u
set wr_singlescale
set wr_vecnames
wrdata decide.txt v(compete) v(hot0) v(hot1) v(hot2) v(hot3) v(hot4) v(hot5) v(hot6) v(hot7)
+ v(score0) v(score1) v(score2) v(score3) v(score4) v(score5) v(score6) v(score7)

* WINNER'S HEADROOM
* Read 50 ns before the end of the compete window.
if inner_c > 0
  let tail_vsd = v(VDDA) - v(xcore.xarray.xcell3.xota.tail)
  let g_minus_vin = v(xcore.xarray.xcell3.g) - v(vin3)
else
  let tail_vsd = v(VDDA) - v(xcore.xarray.xcell0.xota.tail)
  let g_minus_vin = v(xcore.xarray.xcell0.g) - v(vin0)
end
meas tran winner_tail_vsd_v find tail_vsd at=2.95u
meas tran g_minus_vin_v find g_minus_vin at=2.95u
.endc
.end
