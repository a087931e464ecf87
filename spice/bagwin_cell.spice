* bagwin_cell
.subckt bagwin_cell VDDA VSSA vin hot vcom vbn vbp s s_b cmp_b
xsampler VDDA VSSA vin vh s s_b bagwin_sampler
xfollower VDDA VSSA vh g vb vcom vbn bagwin_follower
xota VDDA VSSA vb vcom g vbp cmp_b bagwin_ota
xsquarer VDDA VSSA g hot bagwin_squarer

* WIRE ESTIMATES
* Local routes inside one cell, until the array is drawn.
cwire_vh vh VSSA 4f
cwire_vb vb VSSA 4f
cwire_g g VSSA 6f
.ends bagwin_cell
