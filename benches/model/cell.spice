* One cell for the model fit, built from its leaves with its drawn wiring, and its bias

* SUPPLIES AND REFERENCE
* Separate supplies give each block's current on its own.
vdda VDDA 0 {vdd}
vdd_reference vdda_reference 0 {vdd}
vdd_cell vdda_cell 0 {vdd}
vdd_follower vdda_follower 0 {vdd}
vdd_ota vdda_ota 0 {vdd}
vref vref 0 {vdd}
vddd VDDD 0 {vddd}
xreference vdda_reference vref ibias bench_reference

* CONTROLS
xpu pu_in 0 0 VDDD VDDD pu sky130_fd_sc_hd__buf_2
xboost boost_in 0 0 VDDD VDDD boost sky130_fd_sc_hd__buf_2
xsample sample_in 0 0 VDDD VDDD sample sky130_fd_sc_hd__buf_2
xcompete compete_in 0 0 VDDD VDDD compete sky130_fd_sc_hd__buf_2

* BIAS AND CONTROL BUFFERS
xbias VDDA 0 ibias pu pu_b boost vbn vbp enable bagwin_bias
xctrl VDDA 0 pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold bagwin_ctrl

* CELL
* The OTA's input is split from vb and held at the buffer's level by vinp. Joined, the
* two need gmin stepping at nearly every DC point, which makes a sweep take minutes.
.param inp_level=0.66
rscore score vin 10k
xsampler vdda_cell 0 vin vh g s s_b pre_b bagwin_sampler
xfollower vdda_follower 0 vh g vb vcom vbn pu_b hold bagwin_follower
xota vdda_ota 0 inp vcom g vbp cmp_b cmp pu_b enable s bagwin_ota
xsquarer vdda_cell 0 g hot vbp bagwin_squarer
xload hot VDDD 0 bench_hot_load
vinp inp 0 {inp_level}

* DRAWN WIRING
* vh, vb and g carry one cell's share to ground, the mean over the eight cells of the
* extracted array. The leaf netlists that the fit writes carry the rest of a cell's
* share, and bagwin_wiring the wiring of the whole array on the bias and control lines.
.param wire_vh=0 wire_vb=0 wire_g=0
cwire_vh vh 0 {wire_vh}
cwire_vb vb 0 {wire_vb}
cwire_g g 0 {wire_g}
xwiring 0 vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_wiring
