Bagwin cascade offset bench: DC sweep of core a's vin0 against the fifteen others held at vrest
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vrest=0.9 split=1

* SCORES
* vin0 is vrest plus the swept step; the DC current through the 10 kohm sources is zero.
vstep shift 0 0
xscores_a score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 shift bench_scores
+ level0={vrest} level1={vrest} level2={vrest} level3={vrest}
+ level4={vrest} level5={vrest} level6={vrest} level7={vrest} start_low=0
xscores_b score8 score9 score10 score11 score12 score13 score14 score15
+ vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 0 bench_scores
+ level0={vrest} level1={vrest} level2={vrest} level3={vrest}
+ level4={vrest} level5={vrest} level6={vrest} level7={vrest} start_low=0

* SUPPLIES AND REFERENCE
vdda_a VDDA_A 0 {vdd}
vdda_b VDDA_B 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA_A VDDA_B vref ibias_a ibias_b bench_reference_pair split={split}

* CONTROLS
* Powered, boost off, gates closed and compete on, so vh follows vin. One buffer per
* control drives both cores.
vpu_in pu_in 0 {vddd}
vsample_in sample_in 0 {vddd}
vcompete_in compete_in 0 {vddd}
xpu pu_in 0 0 VDDD VDDD pu sky130_fd_sc_hd__buf_2
xboost 0 0 0 VDDD VDDD boost sky130_fd_sc_hd__buf_2
xsample sample_in 0 0 VDDD VDDD sample sky130_fd_sc_hd__buf_2
xcompete compete_in 0 0 VDDD VDDD compete sky130_fd_sc_hd__buf_2

* CORES
xcore_a VDDA_A 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias_a pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core
xcore_b VDDA_B 0 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 ibias_b pu boost sample compete
+ hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 vcom_b bagwin_core
xwire vcom vcom_b bench_vcom_wire
xloads_a hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads
xloads_b hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 VDDD 0 bench_hot_loads

.csparam half={vdd/2}
.csparam full={vdd}
.csparam rest_low={vrest - 20m}
.csparam rest_high={vrest + 20m}
.option itl2=1000

* Direct Newton rarely converges here, so it gives up early and gmin stepping takes over.
.option itl1=15

.control
set num_threads=1
save v(score0) v(hot0)

* BISECTION
* The single offset bench's search: seven operating points bracket the trip over
* +-20 mV to 0.31 mV, and the bracket's ends are written as a two-point sweep.
set low = -20m
set high = 20m
set low_score = "$&rest_low"
set high_score = "$&rest_high"
set low_hot = "$&full"
set high_hot = 0
repeat 7
  let middle = ($low + $high) / 2
  alter vstep dc = $&middle
  op
  if v(hot0) > half
    set high = "$&middle"
    set high_score = "$&v(score0)"
    set high_hot = "$&v(hot0)"
  else
    set low = "$&middle"
    set low_score = "$&v(score0)"
    set low_hot = "$&v(hot0)"
  end
end

* Each value stands in parentheses, because compose would read "a -b" as a difference.
setplot new
compose step values ($low) ($high)
compose score0 values ($low_score) ($high_score)
compose hot0 values ($low_hot) ($high_hot)
set wr_singlescale
set wr_vecnames
wrdata offset.txt score0 hot0
.endc
.end
