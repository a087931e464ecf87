Bagwin bias bench: bias lines from power-down into the array's load
.include $ROOT/spice/bagwin_array.spice
.include $ROOT/spice/bagwin_core.spice
.include $ROOT/build/xschem/bagwin_bias.spice
.include $ROOT/build/xschem/bagwin_ctrl.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vdd=1.8 vddd=1.8 iref_ua=1.0

* SUPPLIES AND REFERENCE
vdda VDDA 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference VDDA vref ibias bench_reference

* SCORES
* Staggered 30 mV below a 1.4 V winner, which leaves the OTA tails the least headroom.
xscores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 0 bench_scores
+ level0=1.4 level1=1.37 level2=1.34 level3=1.31 level4=1.28 level5=1.25 level6=1.22 level7=1.19
+ start_low=0

* CONTROLS
* The settle phase starts at 1 us, with pu and sample rising together and boost high for 0.4 us.
* compete stays low, so every OTA output is clamped as it is during settle.
xpu pu VDDD 0 bench_control t_rise=1u t_fall=10u
xboost boost VDDD 0 bench_control t_rise=1u t_fall=1.4u
xsample sample VDDD 0 bench_control t_rise=1u t_fall=10u
xcompete compete VDDD 0 bench_control t_rise=10u t_fall=11u

* MACRO
xcore VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom bagwin_core

* TAIL REPLICA
* vbp and the OTA tails are inside the core, whose extracted devices carry no names to
* read. So a kit pfet the size of Mtail0 has its gate and drain forced to vbp and to the
* tail node of the 1.4 V winner's OTA, and its current stands for that tail's. The
* behavioural sources load neither node. With sample held high, Mtail0 is the only tail
* unit that conducts. The tail node goes by its extracted flat name, so the bench needs
* the layout.
bgate replica_gate 0 v=v(xcore.vbp)
btail replica_tail 0 v=v(xcore.xarray.xcell0_xota_tail)
vreplica replica_drain replica_tail 0
xreplica replica_drain replica_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(VDDA) v(VDDD) v(pu) v(xcore.vbn) v(xcore.vbp) v(xcore.xarray.xcell0_xota_tail) i(vreplica)
tran 1n 4u

* FINAL VALUES
let vbn = v(xcore.vbn)
let vbp = v(xcore.vbp)
let tail = i(vreplica)
let last = length(time) - 1
let vbn_v = vbn[last]
let vbp_v = vbp[last]
let i_tail_ua = tail[last] * 1e6
let tail_vsd_v = v(VDDA)[last] - v(xcore.xarray.xcell0_xota_tail)[last]

* SETTLING
* The last sample outside any 1 % band marks the settling time.
let half = 0.5 * v(VDDD)[0]
let t_pu = -1
meas tran t_pu when v(pu)=$&half rise=1
let outside = (abs(vbn - vbn_v) gt 0.01 * vbn_v) + (abs(vbp - vbp_v) gt 0.01 * vbp_v)
let outside = outside + (abs(tail * 1e6 - i_tail_ua) gt 0.01 * i_tail_ua)
let last_outside = vecmax(time * (outside gt 0))
let t_settle_us = (last_outside - t_pu) * 1e6

* A dead or stuck bias also ends inside its own band, so the lines must be alive too.
let alive = (vbn_v gt 0.4) * (vbn_v lt 0.9) * (vbp_v gt 0.3) * (vbp_v lt v(VDDA)[0] - 0.3) * (i_tail_ua gt 0.5)
if t_pu > 0
  if alive > 0
    print t_settle_us
  end
end
print vbn_v vbp_v i_tail_ua tail_vsd_v
.endc
.end
