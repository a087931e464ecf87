* bagwin_array
.include spice/bagwin_cell.spice
.include build/xschem/bagwin_sampler.spice
.include build/xschem/bagwin_follower.spice
.include build/xschem/bagwin_ota.spice
.include build/xschem/bagwin_squarer.spice

.subckt bagwin_array VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold
xcell0 VDDA VSSA vin0 hot0 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell1 VDDA VSSA vin1 hot1 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell2 VDDA VSSA vin2 hot2 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell3 VDDA VSSA vin3 hot3 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell4 VDDA VSSA vin4 hot4 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell5 VDDA VSSA vin5 hot5 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell6 VDDA VSSA vin6 hot6 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
xcell7 VDDA VSSA vin7 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold bagwin_cell
.ends bagwin_array
