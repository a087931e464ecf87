Bagwin cascade loop bench: winner loop broken at the winner OTA's inn input, fifteen losers in two cores on one vcom
.include $ROOT/spice/bagwin_cell.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vwin=0.9 step_mv=30 split=1
.param step={step_mv*1m}

* SCORES
* The winner is channel 0 of the built core, and its loser k sits k steps below it. The
* other core's runner-up is channel 3, one step below the winner; the rest of that core
* sit two to seven steps down.
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0={vwin} level1={vwin - 1*step} level2={vwin - 2*step} level3={vwin - 3*step}
+ level4={vwin - 4*step} level5={vwin - 5*step} level6={vwin - 6*step} level7={vwin - 7*step}
+ start_low=0
xscores_b score8 score9 score10 score11 score12 score13 score14 score15
+ vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 0 bench_scores
+ level0={vwin - 7*step} level1={vwin - 5*step} level2={vwin - 3*step} level3={vwin - 1*step}
+ level4={vwin - 2*step} level5={vwin - 4*step} level6={vwin - 6*step} level7={vwin - 7*step}
+ start_low=0

* SUPPLIES AND REFERENCE
* One reference feeds both cores through the two-output mirror. split=1 gives the
* winner's core the larger share, which raises its OTA's crossover and leaves the least
* margin of the three splits.
vdda VDDA 0 {vdd}
vdda_b VDDA_B 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA VDDA_B vref ibias ibias_b bench_reference_pair split={split}

* CONTROLS
* Powered, boost off, gates closed and compete on, for both cores.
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
* Built from its leaves as on the single loop bench, with the drawn wiring of the cell
* where the decide bench puts its winner on g, vb and the inner nets of its OTA.
xsampler0 VDDA 0 vin0 vh0 g0 s s_b pre_b bagwin_sampler
xfollower0 VDDA 0 vh0 g0 vb0 vcom vbn pu_b hold bagwin_follower
xota0 VDDA 0 vb0 inn0 g0 vbp cmp_b cmp pu_b enable s bagwin_ota_wired
xsquarer0 VDDA 0 g0 hot0 vbp bagwin_squarer
cwire_vb0 vb0 0 {wire_vb}
cwire_g0 g0 0 {wire_g}

* LOOP BREAK
* The gate at inn0 draws nothing and vcom is driven from a low impedance, so a series
* source breaks the loop there; the loop gain is -v(vcom)/v(inn0).
vinject inn0 vcom dc 0 ac 1

* LOSERS
xcell1 VDDA 0 vin1 hot1 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell2 VDDA 0 vin2 hot2 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell3 VDDA 0 vin3 hot3 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell4 VDDA 0 vin4 hot4 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell5 VDDA 0 vin5 hot5 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell6 VDDA 0 vin6 hot6 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell7 VDDA 0 vin7 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell

* OTHER CORE
* The extracted core from the netlist, eight losers with their own bias and control
* buffers, its vcom pin on the joining wire.
xcore_b VDDA_B 0 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 ibias_b pu boost sample compete
+ hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 vcom_b bagwin_core
xwire vcom vcom_b bench_vcom_wire

* DRAWN WIRING
* Read from the extracted array by benches/loop_wiring.py, zero on the schematic.
.param wire_vcom=0 wire_vbn=0 wire_vbp=0 wire_g=0 wire_vb=0
cwire_vcom vcom 0 {wire_vcom}
cwire_vbn vbn 0 {wire_vbn}
cwire_vbp vbp 0 {wire_vbp}

* HOT LOADS
xloads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD 0 bench_hot_loads
xloads_b hot8 hot9 hot10 hot11 hot12 hot13 hot14 hot15 VDDD 0 bench_hot_loads

.control
set num_threads=1

* OPERATING POINT
op
let g_minus_vin_v = v(g0) - v(vh0)
let tail_vsd_v = v(VDDA) - v(xota0.tail)
let vcom_v = v(vcom)
let vcom_b_v = v(vcom_b)
print g_minus_vin_v tail_vsd_v vcom_v vcom_b_v hot8 hot11

* LOOP GAIN
ac dec 50 1k 1G
let tloop = -v(vcom)/v(inn0)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt real(tloop) imag(tloop)

* CROSS-CHECK
* measure prints the judged phase_margin_deg and f_unity_mhz from loop_gain.txt.
let tloop_db = db(tloop)
let tloop_deg = cph(tloop)*180/pi
meas ac f_cross when tloop_db=0 fall=1
meas ac phase_cross find tloop_deg at=f_cross
let f_cross_mhz = f_cross/1e6
let margin_cross_deg = 180 + phase_cross
print f_cross_mhz margin_cross_deg
.endc
.end
