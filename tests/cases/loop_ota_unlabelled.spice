* the leaf OTA and extraction of loop_ota_wiring.spice, with the inner net dp of cell 3 left unlabelled
.subckt bagwin_ota VDDA VSSA inp inn out vbp cmp_b cmp pu_b
*.PININFO VDDA:B VSSA:B inp:I inn:I out:O vbp:I cmp_b:I cmp:I pu_b:I
XMtail tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMinp dp inp tail tail sky130_fd_pr__pfet_01v8 L=0.5
+ W=40 nf=4
XMinn out inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
XMdp dp dp VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1
XRcomp cz out VSSA sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCcomp cz VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XMclamp out cmp_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
XMhold tail pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
.ends

.subckt bagwin_array VDDA VSSA vcom vbn vbp cmp_b pu_b
X0 xcell0_xota_dp xcell0_vb xcell0_xota_tail xcell0_xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5
X1 net_412_77 xcell3_vb xcell3_xota_tail xcell3_xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5
X2 xcell3_xota_cz xcell3_g VSSA sky130_fd_pr__res_high_po_0p35 l=10
Cw0 vcom VSSA 200f
Cw1 vbn VSSA 0.15p
Cw2 vbp VDDA 100f
Cw3 xcell0_xota_tail VSSA 10f
Cw4 xcell0_xota_dp VSSA 20f
Cw5 xcell0_xota_cz VSSA 30f
Cw6 xcell0_g VSSA 5f
Cw7 xcell0_vb VSSA 6f
Cw8 xcell3_xota_tail VSSA 50f
Cw9 xcell3_xota_tail VDDA 30f
Cw10 net_412_77 VSSA 40f
Cw11 net_412_77 xcell3_xota_tail 9e-15
Cw12 xcell3_xota_cz
+ VSSA 27fF
Cw13 xcell3_g VSSA 57f
Cw14 xcell3_vb VSSA 31f
Cw15 xcell5_xota_dp VSSA 999f
.ends bagwin_array
