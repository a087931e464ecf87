v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRANSMISSION GATE} -40 -180 0 0 0.3 0.3 {}
T {DUMMIES} 360 -180 0 0 0.3 0.3 {}
T {HOLD CAPACITOR} 760 -180 0 0 0.3 0.3 {}
T {PRESET OF G} -40 260 0 0 0.3 0.3 {}
T {4/0.15 settles a 0.9 V score through 10 kohm in well under 200 ns} -40 -140 0 0 0.15 0.15 {}
T {half size on the opposite phase, drain and source on vh} 360 -140 0 0 0.15 0.15 {}
T {about 130 fF, top plate on vh} 760 -140 0 0 0.15 0.15 {}
T {transmission gate from the pin side, so its charge stays off vh; the nfet carries low scores} -40 300 0 0 0.15 0.15 {}
T {local inverter for the nfet's gate} 360 300 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=vin}
C {devices/opin.sym} -400 -40 0 0 {name=p4 lab=vh}
C {devices/iopin.sym} -400 -20 0 0 {name=p5 lab=g}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=s}
C {devices/ipin.sym} -400 20 0 0 {name=p7 lab=s_b}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=pre_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mgaten L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=s}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vh}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mgatep L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=s_b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=vh}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mdummyn L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l9 lab=vh}
C {devices/lab_pin.sym} 380 100 0 0 {name=l10 lab=s_b}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 lab=vh}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mdummyp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l13 lab=vh}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 lab=vh}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 20 0 0 {name=Chold model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l17 lab=vh}
C {devices/lab_pin.sym} 800 50 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mprep L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 lab=pre_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 lab=g}
C {devices/lab_pin.sym} 20 400 0 1 {name=l22 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mpren L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l23 lab=g}
C {devices/lab_pin.sym} 180 400 0 0 {name=l24 lab=pre}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=vin}
C {devices/lab_pin.sym} 220 400 0 1 {name=l26 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mprei L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=pre_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l29 lab=pre}
C {devices/lab_pin.sym} 420 400 0 1 {name=l30 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=Mprein L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l31 lab=pre}
C {devices/lab_pin.sym} 380 520 0 0 {name=l32 lab=pre_b}
C {devices/lab_pin.sym} 420 550 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 420 520 0 1 {name=l34 lab=VSSA}
