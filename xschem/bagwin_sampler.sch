v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSMISSION GATE} -40 -180 0 0 0.3 0.3 {}
T {DUMMIES} 360 -180 0 0 0.3 0.3 {}
T {HOLD CAPACITOR} 760 -180 0 0 0.3 0.3 {}
T {4/0.15 settles a 0.9 V score through 10 kohm in well under 200 ns} -40 -140 0 0 0.15 0.15 {}
T {half size on the opposite phase, drain and source on vh} 360 -140 0 0 0.15 0.15 {}
T {about 130 fF, top plate on vh} 760 -140 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=vin}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=vh}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=s}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=s_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mgaten L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=vh}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mgatep L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=s_b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vh}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mdummyn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 lab=vh}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=s_b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l11 lab=vh}
C {devices/lab_pin.sym} 420 100 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mdummyp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=vh}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vh}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 20 0 0 {name=Chold model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l17 lab=vh}
C {devices/lab_pin.sym} 800 50 0 0 {name=l18 lab=VSSA}
