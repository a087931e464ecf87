Bagwin power-down record: one decision aborted into 105 us of power-down, with the supplies of bias, ctrl and array apart
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=1.4 step_mv=30

* SCORES
* A winner above 1.2 V sits on inner channel 3, otherwise on end channel 0.
* Rank r puts a score r steps below the winner.
.param inner={vwin > 1.2 ? 1 : 0}
.param step={step_mv*1m}
.csparam inner_c={inner}
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={vwin - step*(inner ? 6 : 0)}
+ level1={vwin - step*(inner ? 4 : 1)}
+ level2={vwin - step*(inner ? 2 : 2)}
+ level3={vwin - step*(inner ? 0 : 3)}
+ level4={vwin - step*(inner ? 1 : 4)}
+ level5={vwin - step*(inner ? 3 : 5)}
+ level6={vwin - step*(inner ? 5 : 6)}
+ level7={vwin - step*(inner ? 7 : 7)}
+ t_start=20n

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* CONTROLS
* One decision as the sequencer times it at 10 MHz, then pu falls at 3.2 us and stays
* low to the end.
xpu pu VDDD 0 bench_control t_rise=0.1u t_fall=3.2u
xboost boost VDDD 0 bench_control t_rise=0.1u t_fall=0.5u
xsample sample VDDD 0 bench_control t_rise=0.1u t_fall=1.5u
xcompete compete VDDD 0 bench_control t_rise=1.6u t_fall=3.1u

* MACRO
* bagwin_core with a supply source for each of its blocks.
vda_bias VDDA vdda_bias 0
vda_ctrl VDDA vdda_ctrl 0
vda_array VDDA vdda_array 0
xbias vdda_bias 0 ibias pu pu_b boost vbn vbp enable bagwin_bias
xctrl vdda_ctrl 0 pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold bagwin_ctrl
xarray vdda_array 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_array
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads

.control
set num_threads=1
save i(vda_bias) i(vda_ctrl) i(vda_array) i(vdda) v(pu)
tran 5n 108u
let total = -i(vdda)
let array = i(vda_array)

* READINGS
* pu falls at 3.2 us; each reading is the mean over 0.5 us from the given time after it.
meas tran i_down_5us avg total from=8.2u to=8.7u
meas tran i_down_10us avg total from=13.2u to=13.7u
meas tran i_down_50us avg total from=53.2u to=53.7u
meas tran i_down_100us avg total from=103.2u to=103.7u
meas tran i_array_100us avg array from=103.2u to=103.7u
let i_down_5us_na = i_down_5us * 1e9
let i_down_10us_na = i_down_10us * 1e9
let i_down_50us_na = i_down_50us * 1e9
let i_down_100us_na = i_down_100us * 1e9
let i_array_100us_na = i_array_100us * 1e9
print i_down_5us_na i_down_10us_na i_down_50us_na i_down_100us_na i_array_100us_na
.endc
.end
