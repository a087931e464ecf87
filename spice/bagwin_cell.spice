* bagwin_cell
.subckt bagwin_cell VDDA VSSA vin hot vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold
xsampler VDDA VSSA vin vh g s s_b pre_b bagwin_sampler
xfollower VDDA VSSA vh g vb vcom vbn pu_b hold bagwin_follower
xota VDDA VSSA vb vcom g vbp cmp_b cmp pu_b enable s bagwin_ota
xsquarer VDDA VSSA g hot vbp bagwin_squarer

.ends bagwin_cell
