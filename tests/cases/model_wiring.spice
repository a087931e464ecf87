* Wiring of a small drawn array for the model fit tests; every cell carries the same
* capacitors, and one coupling crosses from cell 3 to cell 4.
.subckt bagwin_array VDDA VSSA vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7
+ hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 vcom vbn vbp s s_b cmp cmp_b pu_b pre_b enable hold
X0 xcell0_xota_tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
C0 xcell0_g VSSA 10f
C1 xcell0_xota_pm vbp 2f
C2 xcell0_vb xcell0_g 1f
C3 xcell0_vh VSSA 4f
C4 xcell0_xsquarer_g_b VDDA 3f
C5 xcell0_xfollower_mbd xcell0_g 0.8f
C6 vin0 xcell0_vh 1.5f
C7 xcell0_xota_dp vbn 0.5f
C8 xcell0_g vin0 0.6f
C9 xcell0_xsampler_pre pre_b 0.4f
C10 hold xcell0_vb 0.3f
C11 xcell0_xsquarer_g_b vbp 0.2f
C12 xcell0_xota_pout enable 0.1f
C13 xcell1_g VSSA 10f
C14 xcell1_xota_pm vbp 2f
C15 xcell1_vb xcell1_g 1f
C16 xcell1_vh VSSA 4f
C17 xcell1_xsquarer_g_b VDDA 3f
C18 xcell1_xfollower_mbd xcell1_g 0.8f
C19 vin1 xcell1_vh 1.5f
C20 xcell1_xota_dp vbn 0.5f
C21 xcell1_g vin1 0.6f
C22 xcell1_xsampler_pre pre_b 0.4f
C23 hold xcell1_vb 0.3f
C24 xcell1_xsquarer_g_b vbp 0.2f
C25 xcell1_xota_pout enable 0.1f
C26 xcell2_g VSSA 10f
C27 xcell2_xota_pm vbp 2f
C28 xcell2_vb xcell2_g 1f
C29 xcell2_vh VSSA 4f
C30 xcell2_xsquarer_g_b VDDA 3f
C31 xcell2_xfollower_mbd xcell2_g 0.8f
C32 vin2 xcell2_vh 1.5f
C33 xcell2_xota_dp vbn 0.5f
C34 xcell2_g vin2 0.6f
C35 xcell2_xsampler_pre pre_b 0.4f
C36 hold xcell2_vb 0.3f
C37 xcell2_xsquarer_g_b vbp 0.2f
C38 xcell2_xota_pout enable 0.1f
C39 xcell3_g VSSA 10f
C40 xcell3_xota_pm vbp 2f
C41 xcell3_vb xcell3_g 1f
C42 xcell3_vh VSSA 4f
C43 xcell3_xsquarer_g_b VDDA 3f
C44 xcell3_xfollower_mbd xcell3_g 0.8f
C45 vin3 xcell3_vh 1.5f
C46 xcell3_xota_dp vbn 0.5f
C47 xcell3_g vin3 0.6f
C48 xcell3_xsampler_pre pre_b 0.4f
C49 hold xcell3_vb 0.3f
C50 xcell3_xsquarer_g_b vbp 0.2f
C51 xcell3_xota_pout enable 0.1f
C52 xcell4_g VSSA 10f
C53 xcell4_xota_pm vbp 2f
C54 xcell4_vb xcell4_g 1f
C55 xcell4_vh VSSA 4f
C56 xcell4_xsquarer_g_b VDDA 3f
C57 xcell4_xfollower_mbd xcell4_g 0.8f
C58 vin4 xcell4_vh 1.5f
C59 xcell4_xota_dp vbn 0.5f
C60 xcell4_g vin4 0.6f
C61 xcell4_xsampler_pre pre_b 0.4f
C62 hold xcell4_vb 0.3f
C63 xcell4_xsquarer_g_b vbp 0.2f
C64 xcell4_xota_pout enable 0.1f
C65 xcell5_g VSSA 10f
C66 xcell5_xota_pm vbp 2f
C67 xcell5_vb xcell5_g 1f
C68 xcell5_vh VSSA 4f
C69 xcell5_xsquarer_g_b VDDA 3f
C70 xcell5_xfollower_mbd xcell5_g 0.8f
C71 vin5 xcell5_vh 1.5f
C72 xcell5_xota_dp vbn 0.5f
C73 xcell5_g vin5 0.6f
C74 xcell5_xsampler_pre pre_b 0.4f
C75 hold xcell5_vb 0.3f
C76 xcell5_xsquarer_g_b vbp 0.2f
C77 xcell5_xota_pout enable 0.1f
C78 xcell6_g VSSA 10f
C79 xcell6_xota_pm vbp 2f
C80 xcell6_vb xcell6_g 1f
C81 xcell6_vh VSSA 4f
C82 xcell6_xsquarer_g_b VDDA 3f
C83 xcell6_xfollower_mbd xcell6_g 0.8f
C84 vin6 xcell6_vh 1.5f
C85 xcell6_xota_dp vbn 0.5f
C86 xcell6_g vin6 0.6f
C87 xcell6_xsampler_pre pre_b 0.4f
C88 hold xcell6_vb 0.3f
C89 xcell6_xsquarer_g_b vbp 0.2f
C90 xcell6_xota_pout enable 0.1f
C91 xcell7_g VSSA 10f
C92 xcell7_xota_pm vbp 2f
C93 xcell7_vb xcell7_g 1f
C94 xcell7_vh VSSA 4f
C95 xcell7_xsquarer_g_b VDDA 3f
C96 xcell7_xfollower_mbd xcell7_g 0.8f
C97 vin7 xcell7_vh 1.5f
C98 xcell7_xota_dp vbn 0.5f
C99 xcell7_g vin7 0.6f
C100 xcell7_xsampler_pre pre_b 0.4f
C101 hold xcell7_vb 0.3f
C102 xcell7_xsquarer_g_b vbp 0.2f
C103 xcell7_xota_pout enable 0.1f
C104 xcell3_g xcell4_g 2f
C105 cmp vbp 30f
C106 vcom VSSA 100f
C107 vcom s 8f
C108 vbn VSSA 50f
C109 vbp VSSA 40f
C110 s s_b 90f
C111 cmp_b pu_b 60f
C112 cmp VSSA 20f
C113 net_5_2_02 vcom 1f
C114 pre_b VSSA 12f
C115 enable hold 5f
C116 hold VSSA 7f
.ends bagwin_array

.subckt bagwin_sampler VDDA VSSA vin vh g s s_b pre_b
XChold vh VSSA sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMpren g pre vin VSSA sky130_fd_pr__nfet_01v8 l=0.25 w=2
.ends bagwin_sampler

.subckt bagwin_follower VDDA VSSA vh g vb vcom vbn pu_b hold
XMb mbd vh vb VSSA sky130_fd_pr__nfet_01v8 l=10 w=3
.ends bagwin_follower

.subckt bagwin_ota VDDA VSSA inp inn out vbp cmp_b cmp pu_b enable
XMdp dp dp VSSA VSSA sky130_fd_pr__nfet_01v8 l=5 w=1
XMdpp pm pm VDDA VDDA sky130_fd_pr__pfet_01v8 l=2.5 w=2
XMpe out cmp_b pout VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4
.ends bagwin_ota

.subckt bagwin_squarer VDDA VSSA g hot vbp
XMtrip g_b g VSSA VSSA sky130_fd_pr__nfet_01v8 l=0.5 w=12
.ends bagwin_squarer
