* the made-up OTA leaf of loop_ota_wiring.spice, a schematic array, and an extracted core
* that holds the same array wiring under the xarray_ prefix, with a bias leaf on vbn and vbp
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
xcell0 VDDA VSSA vcom vbn vbp cmp_b pu_b bagwin_cell
xcell3 VDDA VSSA vcom vbn vbp cmp_b pu_b bagwin_cell
.ends bagwin_array

.subckt bagwin_core VDDA VSSA vcom ibias pu
X0 xarray_xcell0_xota_dp xarray_xcell0_vb xarray_xcell0_xota_tail xarray_xcell0_xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5
X1 xarray_xcell3_xota_dp xarray_xcell3_vb xarray_xcell3_xota_tail xarray_xcell3_xota_tail sky130_fd_pr__pfet_01v8 w=10 l=0.5
X2 xarray_xcell3_xota_cz xarray_xcell3_g VSSA sky130_fd_pr__res_high_po_0p35 l=10
X3 vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4
X4 xbias_xp xbias_xp VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5
Cw0 vcom VSSA 200f
Cw1 vbn VSSA 0.15p
Cw2 vbp VDDA 100f
Cw3 xarray_xcell0_xota_tail VSSA 10f
Cw4 xarray_xcell0_xota_dp VSSA 20f
Cw5 xarray_xcell0_xota_cz VSSA 30f
Cw6 xarray_xcell0_g VSSA 5f
Cw7 xarray_xcell0_vb VSSA 6f
Cw8 xarray_xcell3_xota_tail VSSA 50f
Cw9 xarray_xcell3_xota_tail VDDA 30f
Cw10 xarray_xcell3_xota_dp VSSA 40f
Cw11 xarray_xcell3_xota_dp xarray_xcell3_xota_tail 9e-15
Cw12 xarray_xcell3_xota_cz
+ VSSA 27fF
Cw13 xarray_xcell3_g VSSA 57f
Cw14 xarray_xcell3_vb VSSA 31f
Cw15 xarray_xcell5_xota_dp VSSA 999f
Cw16 vbn ibias 25f
Cw17 vbp xbias_xp 20f
Cw18 xbias_xp VSSA 40f
.ends bagwin_core
