* a made-up extraction: known capacitances on the nets that the loop bench reads
.subckt bagwin_cell a b
Cw0 vcom VSSA 1p
.ends
.subckt bagwin_array VDDA VSSA vcom vbn vbp
X0 vcom xcell0_g VDDA VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5
Cw0 vcom VSSA 100f
Cw1 vcom VDDA 0.05p
Cw2 vcom xcell0_g 2e-15
Cw3 xcell0_g VSSA 20f
Cw4 xcell0_vb
+ VSSA 7fF
Cw5 vbn VSSA 1.5e-13
Cw6 vbp VDDA 30f
Cw7 xcell1_g VSSA 999f
.ends bagwin_array
