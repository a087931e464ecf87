* the made-up extraction with a device from VDDA to the OTA's dp and a resistor on VDDA
.subckt bagwin_array VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold
X0 xcell0_xota_tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 VDDA vbp xcell0_xota_tail VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 xcell0_xota_pm xcell0_xota_pm VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2.5
X3 xcell0_xota_pout xcell0_xota_pm VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2.5
X4 xcell0_xfollower_mbd hold VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=11
X5 VDDA xcell0_g vcom VSSA sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X6 vcom xcell0_g VDDA VSSA sky130_fd_pr__nfet_01v8
+ ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X7 xcell0_xsquarer_weak xcell0_g VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X8 xcell0_xsquarer_g_b vbp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X9 hot0 xcell0_xsquarer_g_b VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X10 xcell0_xsampler_pre pre_b VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X11 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.5
X12 xcell0_vh s_b vin0 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X13 xcell0_xota_dp VDDA xcell0_xota_tail xcell0_xota_tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X14 xcell0_xota_dp enable VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X15 vcom vbn VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=4
X16 xcell0_xota_cz VSSA sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 VDDA VSSA 1.12712e-12
R1 VDDA xcell0_g 1k
.ends bagwin_array

.subckt bagwin_bias VDDA VSSA ibias pu pu_b boost vbn vbp enable
.ends bagwin_bias

.subckt bagwin_ctrl VDDA VSSA pu sample compete boost pu_b s s_b cmp_b enable cmp pre_b hold
.ends bagwin_ctrl
