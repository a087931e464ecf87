v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BUFFER} -300 -300 0 0 0.4 0.4 {}
T {FOLLOWER DEVICE} 60 -300 0 0 0.4 0.4 {}
T {3/15, 45 um2 for offset; long, so that vb and g sit low enough for a cascade winner's output pfet} -160 -164 0 0 0.15 0.15 {}
T {two 1/6 in series, about 0.15 uA, sink offset small at the input} -160 -44 0 0 0.15 0.15 {}
T {second series sink} -160 76 0 0 0.15 0.15 {}
T {20/0.5 nf=2, weak inversion, gm for the vcom pole} 200 -164 0 0 0.15 0.15 {}
T {2.5/4 at vbn, this cell's 1.25 uA share of the vcom sink, vcom pole for margin} 200 -44 0 0 0.15 0.15 {}
T {0.42/11 opens the drain of Mb in power-down and during boost; its small current then slows the rise of vb, so the tails follow it without kicking vbp} -160 196 0 0 0.15 0.15 {}
T {holds vcom at VSSA in power-down, where it waits for compete} 200 196 0 0 0.15 0.15 {}
T {holds vb at VSSA in power-down and during boost, so vb rises through Mb once the tails are on} -160 316 0 0 0.15 0.15 {}
C {devices/iopin.sym} -560 -280 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -560 -250 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -540 -200 0 0 {name=p3 lab=vh}
C {devices/ipin.sym} -540 -170 0 0 {name=p4 lab=g}
C {devices/opin.sym} -500 -140 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -560 -110 0 0 {name=p6 lab=vcom}
C {devices/ipin.sym} -540 -80 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -540 -20 0 0 {name=p9 lab=pu_b}
C {devices/ipin.sym} -540 10 0 0 {name=p10 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=Mb L=15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 lab=mbd}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=vh}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=vb}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -200 -80 0 0 {name=Msb0 L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l5 lab=vb}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l7 lab=sb}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=Msb1 L=6 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 10 0 1 {name=l9 lab=sb}
C {devices/lab_pin.sym} -220 40 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -180 70 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} -180 40 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 160 -200 0 0 {name=Mf L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l14 lab=g}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l15 lab=vcom}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 160 -80 0 0 {name=Msc L=4 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -110 0 1 {name=l17 lab=vcom}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -200 160 0 0 {name=Mbd L=11 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} -220 160 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} -180 190 0 1 {name=l23 lab=mbd}
C {devices/lab_pin.sym} -180 160 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 160 0 0 {name=Mvch L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 130 0 1 {name=l25 lab=vcom}
C {devices/lab_pin.sym} 140 160 0 0 {name=l26 lab=pu_b}
C {devices/lab_pin.sym} 180 190 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 180 160 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -200 280 0 0 {name=Mvbl L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 250 0 1 {name=l29 lab=vb}
C {devices/lab_pin.sym} -220 280 0 0 {name=l30 lab=hold}
C {devices/lab_pin.sym} -180 310 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} -180 280 0 1 {name=l32 lab=VSSA}
