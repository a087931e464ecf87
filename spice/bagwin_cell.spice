* bagwin_cell
.subckt bagwin_cell VDDA VSSA vin hot vcom vbn vbp s s_b cmp cmp_b pu_b
xsampler VDDA VSSA vin vh s s_b bagwin_sampler
xfollower VDDA VSSA vh g vb vcom vbn pu_b bagwin_follower
xota VDDA VSSA vb vcom g vbp cmp_b cmp pu_b bagwin_ota
xsquarer VDDA VSSA g hot bagwin_squarer

.ends bagwin_cell
