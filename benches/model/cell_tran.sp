Bagwin model fit: power-up, the OTA's start at compete and the squarer on a falling g
.include $ROOT/benches/model/cell.spice
.include $ROOT/benches/lib/bench_parts.spice

.param vcom_level=1.0 g_level=1.0

* CONTROLS
* pu rises at 0.1 us with boost for 0.4 us and the gates open until 1.5 us. compete
* rises at 1.6 us, as in the decide bench.
vpu_in pu_in 0 pwl(0 0 0.1u 0 0.101u {vddd})
vboost_in boost_in 0 pwl(0 0 0.1u 0 0.101u {vddd} 0.5u {vddd} 0.501u 0)
vsample_in sample_in 0 pwl(0 0 0.1u 0 0.101u {vddd} 1.5u {vddd} 1.501u 0)
vcompete_in compete_in 0 pwl(0 0 1.6u 0 1.601u {vddd})

* SCORE
vscore score 0 1.4

* FORCED NODES
* A loser at compete: g at its preset level and vcom well above the OTA's input, which
* sits at the buffer's level, so the OTA starts at its full sink current.
vcom_force vcom 0 {vcom_level}
vg g 0 {g_level}

* OTHER CELLS
* Seven more followers and OTAs load the bias and control lines as the array does,
* because cmp couples into vbp at compete and cuts every tail current for a while.
vothers_h others_h 0 1.4
vothers_g others_g 0 {g_level}
xfollower1 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower2 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower3 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower4 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower5 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower6 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xfollower7 vdda_follower 0 others_h others_g others_b vcom vbn pu_b hold bagwin_follower
xota1 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota2 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota3 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota4 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota5 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota6 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota
xota7 vdda_ota 0 inp vcom others_g vbp cmp_b cmp pu_b enable s bagwin_ota

* SQUARER RAMP
* A second squarer on its own supply, its input falling at 2 V/us as a losing g does.
* The ramp starts after the bias has settled, because vbp sets the squarer's pull-up.
vdd_ramp vdda_ramp 0 {vdd}
vramp ramp_g 0 pwl(0 1.0 0.8u 1.0 1.3u 0)
xramp vdda_ramp 0 ramp_g ramp_hot vbp bagwin_squarer
xramp_load ramp_hot VDDD 0 bench_hot_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pu) v(compete) i(vg) i(vdd_ota) v(ramp_g) v(ramp_hot)
tran 1n 2.2u
wrdata tran.txt v(pu) v(compete) i(vg) i(vdd_ota) v(ramp_g) v(ramp_hot)
.endc
.end
