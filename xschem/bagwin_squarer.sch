v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SKEWED INVERTER} -40 -180 0 0 0.3 0.3 {}
T {OUTPUT INVERTER} 560 -180 0 0 0.3 0.3 {}
T {wide nfet pulls the trip down to about 0.45 V} -40 -140 0 0 0.15 0.15 {}
T {two long pfets in series make the weak side} 160 -140 0 0 0.15 0.15 {}
T {small, as the load is one flip-flop D input} 560 -140 0 0 0.15 0.15 {}
T {Every device has L >= 0.5 um, because each one is off with VDDA across it
while g is clamped to VSSA in power-down.} -40 260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=g}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=hot}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mtrip L=0.5 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=g_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mweak0 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=weak}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=Mweak1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=weak}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=g_b}
C {devices/lab_pin.sym} 220 60 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Moutp L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l14 lab=g_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=hot}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Moutn L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l17 lab=hot}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=g_b}
C {devices/lab_pin.sym} 620 130 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 0 {name=l20 lab=VSSA}
