v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SKEWED INVERTER} -40 -180 0 0 0.3 0.3 {}
T {OUTPUT INVERTER} 560 -180 0 0 0.3 0.3 {}
T {wide nfet sets the trip near 0.48 V against the pull-up} -40 -140 0 0 0.15 0.15 {}
T {two long pfets in series hold g_b high in power-down} 160 -140 0 0 0.15 0.15 {}
T {0.42/1 at vbp, a steady 0.14 uA pull-up, so g_b rises at once past the trip} 160 180 0 0 0.15 0.15 {}
T {small pfet, strong short nfet: hot falls once g_b passes about 0.5 V} 560 -140 0 0 0.15 0.15 {}
T {Every device that is off in power-down with VDDA across it has L >= 0.5 um.
The short output nfet is on in power-down, since g is clamped to VSSA.} -40 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=g}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=hot}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mtrip L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=g_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mweak0 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=weak}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=Mweak1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=weak}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 220 90 0 1 {name=l11 lab=g_b}
C {devices/lab_pin.sym} 220 60 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=Mload L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 180 260 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 290 0 1 {name=l15 lab=g_b}
C {devices/lab_pin.sym} 220 260 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Moutp L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=g_b}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=hot}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Moutn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 lab=hot}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=g_b}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 lab=VSSA}
