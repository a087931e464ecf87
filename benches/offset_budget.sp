Bagwin offset budget bench: winner loop at its operating point, a zero-volt source at every gate of the winner's follower and OTA
.include $ROOT/spice/bagwin_cell.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=0.9 step_mv=30
.param step={step_mv*1m}

* SCORES
* The winner is channel 0, standing on shift. Loser k sits k steps below it.
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 shift bench_scores
+ level0={vwin} level1={vwin - 1*step} level2={vwin - 2*step} level3={vwin - 3*step}
+ level4={vwin - 4*step} level5={vwin - 5*step} level6={vwin - 6*step} level7={vwin - 7*step}
+ start_low=0
vshift shift 0 0

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* CONTROLS
* Powered, boost off, gates closed and compete on.
vpu_in pu_in 0 {vddd}
vsample_in sample_in 0 {vddd}
vcompete_in compete_in 0 {vddd}
xpu pu_in 0 0 VDDD VDDD pu sky130_fd_sc_hd__buf_2
xboost 0 0 0 VDDD VDDD boost sky130_fd_sc_hd__buf_2
xsample sample_in 0 0 VDDD VDDD sample sky130_fd_sc_hd__buf_2
xcompete compete_in 0 0 VDDD VDDD compete sky130_fd_sc_hd__buf_2

* BIAS AND CONTROL BUFFERS
xbias VDDA 0 ibias pu pu_b boost vbn vbp enable bagwin_bias
xctrl VDDA 0 pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold bagwin_ctrl

* WINNER
* The follower and the OTA are the copies that benches/offset_budget.py writes, each
* with a zero-volt source in series with every gate. The loop is closed at inn.
xsampler0 VDDA 0 vin0 vh0 g0 s s_b pre_b bagwin_sampler
xfollower0 VDDA 0 vh0 g0 vb0 vcom vbn pu_b hold bagwin_follower_budget
xota0 VDDA 0 vb0 vcom g0 vbp cmp_b cmp pu_b enable s bagwin_ota_budget
xsquarer0 VDDA 0 g0 hot0 vbp bagwin_squarer

* LOSERS
xcell1 VDDA 0 vin1 hot1 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell2 VDDA 0 vin2 hot2 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell3 VDDA 0 vin3 hot3 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell4 VDDA 0 vin4 hot4 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell5 VDDA 0 vin5 hot5 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell6 VDDA 0 vin6 hot6 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell7 VDDA 0 vin7 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell

* HOT LOADS
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads

.control
set num_threads=1

* OPERATING POINT
* The probes, transfer functions and the finite-difference check are added after it.
op
.endc
.end
