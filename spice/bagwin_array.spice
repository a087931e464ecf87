* bagwin_array
.subckt bagwin_array VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp_b
xcell0 VDDA VSSA vin0 hot0 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell1 VDDA VSSA vin1 hot1 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell2 VDDA VSSA vin2 hot2 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell3 VDDA VSSA vin3 hot3 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell4 VDDA VSSA vin4 hot4 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell5 VDDA VSSA vin5 hot5 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell6 VDDA VSSA vin6 hot6 vcom vbn vbp s s_b cmp_b bagwin_cell
xcell7 VDDA VSSA vin7 hot7 vcom vbn vbp s s_b cmp_b bagwin_cell

* WIRE ESTIMATES
* Shared lines along eight cells at an assumed 30 um pitch on met2, about 0.15 fF/um.
cwire_vcom vcom VSSA 40f
cwire_vbn vbn VSSA 40f
cwire_vbp vbp VSSA 40f
cwire_s s VSSA 40f
cwire_s_b s_b VSSA 40f
cwire_cmp_b cmp_b VSSA 40f
.ends bagwin_array
