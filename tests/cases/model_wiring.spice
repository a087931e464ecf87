* Wiring of a small drawn array for the model fit tests; every cell carries the same
* capacitors, and one coupling crosses from cell 3 to cell 4.
.subckt bagwin_array VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b
X0 xcell0_xota_tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
C0 xcell0_g VSSA 10f
C1 xcell0_xota_pm vbp 2f
C2 xcell0_vb xcell0_g 1f
C3 xcell0_vh VSSA 4f
C4 xcell0_xsquarer_g_b VDDA 3f
C5 xcell0_xfollower_mbd xcell0_g 0.8f
C6 vin0 xcell0_vh 1.5f
C7 xcell0_xota_dp vbn 0.5f
C8 xcell1_g VSSA 10f
C9 xcell1_xota_pm vbp 2f
C10 xcell1_vb xcell1_g 1f
C11 xcell1_vh VSSA 4f
C12 xcell1_xsquarer_g_b VDDA 3f
C13 xcell1_xfollower_mbd xcell1_g 0.8f
C14 vin1 xcell1_vh 1.5f
C15 xcell1_xota_dp vbn 0.5f
C16 xcell2_g VSSA 10f
C17 xcell2_xota_pm vbp 2f
C18 xcell2_vb xcell2_g 1f
C19 xcell2_vh VSSA 4f
C20 xcell2_xsquarer_g_b VDDA 3f
C21 xcell2_xfollower_mbd xcell2_g 0.8f
C22 vin2 xcell2_vh 1.5f
C23 xcell2_xota_dp vbn 0.5f
C24 xcell3_g VSSA 10f
C25 xcell3_xota_pm vbp 2f
C26 xcell3_vb xcell3_g 1f
C27 xcell3_vh VSSA 4f
C28 xcell3_xsquarer_g_b VDDA 3f
C29 xcell3_xfollower_mbd xcell3_g 0.8f
C30 vin3 xcell3_vh 1.5f
C31 xcell3_xota_dp vbn 0.5f
C32 xcell4_g VSSA 10f
C33 xcell4_xota_pm vbp 2f
C34 xcell4_vb xcell4_g 1f
C35 xcell4_vh VSSA 4f
C36 xcell4_xsquarer_g_b VDDA 3f
C37 xcell4_xfollower_mbd xcell4_g 0.8f
C38 vin4 xcell4_vh 1.5f
C39 xcell4_xota_dp vbn 0.5f
C40 xcell5_g VSSA 10f
C41 xcell5_xota_pm vbp 2f
C42 xcell5_vb xcell5_g 1f
C43 xcell5_vh VSSA 4f
C44 xcell5_xsquarer_g_b VDDA 3f
C45 xcell5_xfollower_mbd xcell5_g 0.8f
C46 vin5 xcell5_vh 1.5f
C47 xcell5_xota_dp vbn 0.5f
C48 xcell6_g VSSA 10f
C49 xcell6_xota_pm vbp 2f
C50 xcell6_vb xcell6_g 1f
C51 xcell6_vh VSSA 4f
C52 xcell6_xsquarer_g_b VDDA 3f
C53 xcell6_xfollower_mbd xcell6_g 0.8f
C54 vin6 xcell6_vh 1.5f
C55 xcell6_xota_dp vbn 0.5f
C56 xcell7_g VSSA 10f
C57 xcell7_xota_pm vbp 2f
C58 xcell7_vb xcell7_g 1f
C59 xcell7_vh VSSA 4f
C60 xcell7_xsquarer_g_b VDDA 3f
C61 xcell7_xfollower_mbd xcell7_g 0.8f
C62 vin7 xcell7_vh 1.5f
C63 xcell7_xota_dp vbn 0.5f
C64 xcell3_g xcell4_g 2f
C65 cmp vbp 30f
C66 vcom VSSA 100f
C67 vcom s 8f
C68 vbn VSSA 50f
C69 vbp VSSA 40f
C70 s s_b 90f
C71 cmp_b pu_b 60f
C72 cmp VSSA 20f
C73 net_5_2_02 vcom 1f
.ends bagwin_array

.subckt bagwin_sampler VDDA VSSA vin vh s s_b
XChold vh VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends bagwin_sampler

.subckt bagwin_follower VDDA VSSA vh g vb vcom vbn pu_b
XMb mbd vh vb VSSA sky130_fd_pr__nfet_01v8 l=8 w=2
.ends bagwin_follower

.subckt bagwin_ota VDDA VSSA inp inn out vbp cmp_b cmp pu_b
XMdp dp dp VSSA VSSA sky130_fd_pr__nfet_01v8 l=5 w=1
XMdpp pm pm VDDA VDDA sky130_fd_pr__pfet_01v8 l=2.5 w=2
.ends bagwin_ota

.subckt bagwin_squarer VDDA VSSA g hot
XMtrip g_b g VSSA VSSA sky130_fd_pr__nfet_01v8 l=0.5 w=12
.ends bagwin_squarer
