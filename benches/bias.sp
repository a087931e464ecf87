Bagwin bias bench: bias lines from power-down into the array's load
.include $ROOT/spice/bagwin_array.spice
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

* BIAS, CONTROL BUFFERS AND ARRAY
xctrl VDDA 0 pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold bagwin_ctrl
xbias VDDA 0 ibias pu pu_b boost vbn vbp enable bagwin_bias
xarray VDDA 0 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_array

* TAIL PROBE
* The drawn array's devices carry no names to read, so a ninth OTA from the leaf stands
* for one tail. It adds one tail to vbp. Its holds are driven as in power-down, so its
* pair, mirrors and output are off and its tail current flows through the tail hold, and
* vprobe reads that current where it leaves by the probe's VSSA pin. The probe's VDDA
* pin would also carry a few tens of nA that creep through the gates of its off pair.
vprobe probe_vss 0 0
vprobe_in probe_in 0 0.64
vprobe_hold probe_hold 0 {vdd}
xprobe VDDA probe_vss probe_in probe_in probe_out vbp 0 0 probe_hold 0 0 bagwin_ota

.control
set num_threads=1
save v(VDDA) v(VDDD) v(pu) v(vbn) v(vbp)
+ i(vprobe)
tran 1n 4u

* FINAL VALUES
let tail = i(vprobe)
let last = length(time) - 1
let vbn_v = v(vbn)[last]
let vbp_v = v(vbp)[last]
let i_tail_ua = tail[last] * 1e6

* SETTLING
* The last sample outside any 1 % band marks the settling time.
let half = 0.5 * v(VDDD)[0]
let t_pu = -1
meas tran t_pu when v(pu)=$&half rise=1
let outside = (abs(v(vbn) - vbn_v) gt 0.01 * vbn_v) + (abs(v(vbp) - vbp_v) gt 0.01 * vbp_v)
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
print vbn_v vbp_v i_tail_ua
.endc
.end
