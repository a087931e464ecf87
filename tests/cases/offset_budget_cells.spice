.subckt bagwin_follower VDDA VSSA vh g vb vcom vbn pu_b
*.PININFO VDDA:B VSSA:B vh:I g:I vb:O vcom:B vbn:I pu_b:I
XMb mbd vh vb VSSA sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsb0 vb vbn sb VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsb1 sb vbn VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMf VDDA g vcom VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMsc vcom vbn VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMbd mbd pu_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMvch vcom pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMvbl vb pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt bagwin_ota VDDA VSSA inp inn out vbp cmp_b cmp pu_b
*.PININFO VDDA:B VSSA:B inp:I inn:I out:O vbp:I cmp_b:I cmp:I pu_b:I
XMtail0 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtail1 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMinp dp inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMinn dn inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdp dp dp VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdn dn dn VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMmn pm dn VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdpp pm pm VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMop0 out pm VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMop1 out pm VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMon0 out dp VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMon1 out dp VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMclamp out cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRcomp cz out VSSA sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCcomp cz VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XMdph dp cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdnh dn cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpmh pm cmp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtail2 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtailh tail pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* RENAMED
* The same cell under other names and in another order, with degenerated nfet mirrors,
* a double pfet output and an extra hold.
.subckt follower_renamed VDDA VSSA vh g vb vcom vbn pu_b
XD7 vcom pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XD1 VDDA g vcom VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
XD2 n1 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=1
XD3 vb vbn n1 VSSA sky130_fd_pr__nfet_01v8 L=4 W=1
XD4 n2 vh vb VSSA sky130_fd_pr__nfet_01v8 L=8 W=2
XD5 n2 pu_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2
XD6 vcom vbn VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2
XD8 vb pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends

.subckt ota_renamed VDDA VSSA inp inn out vbp cmp_b cmp pu_b
XA1 out a2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=4
XA2 a2 a2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=2
XA3 a3 inp a5 a5 sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
XA4 a4 inn a5 a5 sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4
XA5 a5 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=12
XA6 a3 a3 a6 VSSA sky130_fd_pr__nfet_01v8 L=5 W=1
XR1 a6 VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=10
XA7 out a3 a7 VSSA sky130_fd_pr__nfet_01v8 L=5 W=2
XR2 a7 VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=5
XA8 a4 a4 VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1
XA9 a2 a4 VSSA VSSA sky130_fd_pr__nfet_01v8 L=5 W=1
XA10 out cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.5
XA11 a2 cmp VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
XA12 a3 cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XA13 a4 cmp_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XA14 a5 pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XA15 out pu_b VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XC1 out VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
.ends

* REFUSED
.subckt nested_ota a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
Xinner a b inner_block
.ends

.subckt multiplied_ota a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 m=2
.ends

.subckt expression_ota a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=1 W='2*unit'
.ends

.subckt bare_ota a b
M1 a b 0 0 nshort L=1 W=1
.ends

.subckt three_node_ota a b
XM1 a b 0 sky130_fd_pr__nfet_01v8 L=1 W=1
.ends

.subckt passive_ota a b
XR1 a b 0 sky130_fd_pr__res_high_po W=0.35 L=10
.ends

.subckt cut_ota a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
