* a core with a block on VDDA that fits no group
.subckt bagwin_core VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 ibias pu boost sample compete
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom
xbias VDDA VSSA ibias pu pu_b boost vbn vbp enable bagwin_bias
xctrl VDDA VSSA pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold bagwin_ctrl
xarray VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_array
xspare VDDA VSSA vbn bagwin_spare
.ends bagwin_core

.subckt bagwin_spare VDDA VSSA vbn
.ends bagwin_spare
