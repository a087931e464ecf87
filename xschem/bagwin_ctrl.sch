v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-UP} -40 -180 0 0 0.3 0.3 {}
T {SAMPLE PHASES} 360 -220 0 0 0.3 0.3 {}
T {COMPETE} 1160 -180 0 0 0.3 0.3 {}
T {pu_b only drives the vbn clamp} -40 -140 0 0 0.15 0.15 {}
T {small first stage} 360 -140 0 0 0.15 0.15 {}
T {s drives eight gates and their dummies} 560 -140 0 0 0.15 0.15 {}
T {NOR of sample and pu_b, one stage, leads s by under 1 ns} 760 -140 0 0 0.15 0.15 {}
T {eight clamps on g and sixteen mirror holds} 1160 -140 0 0 0.15 0.15 {}
T {Every device has L = 0.5 um, so the inverters leak little in power-down. The inputs come
from kit buffers on VDDD, which can sit 0.2 V below VDDA, and each input pfet then sees 0.2 V.} -40 260 0 0 0.2 0.2 {}
T {pu on VDDA for the power-down holds} 240 -104 0 0 0.15 0.15 {}
T {NOR with pu_b, gates closed in power-down} 440 296 0 0 0.15 0.15 {}
T {stack of two at 8/0.5 keeps the rise of s_b} 840 296 0 0 0.15 0.15 {}
T {cmp for the eight pm holds} 1440 -104 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=pu}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=sample}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=compete}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=pu_b}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=s}
C {devices/opin.sym} -400 40 0 0 {name=p8 lab=s_b}
C {devices/opin.sym} -400 60 0 0 {name=p9 lab=cmp_b}
C {devices/opin.sym} -400 90 0 0 {name=p10 lab=enable}
C {devices/opin.sym} -400 120 0 0 {name=p11 lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mpup L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=pu}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=pu_b}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mpun L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=pu_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=pu}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Msamplep L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l10 lab=pu_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=sample_mid}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Msamplen L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=sample_inverted}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=sample}
C {devices/lab_pin.sym} 420 130 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Msp L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=sample_inverted}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l19 lab=s}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Msn L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=s}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=sample_inverted}
C {devices/lab_pin.sym} 620 130 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=Ms_bp L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l26 lab=pu_b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l27 lab=s_b_mid}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Ms_bn L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l29 lab=s_b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l30 lab=sample}
C {devices/lab_pin.sym} 820 130 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 820 100 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=Mcmpp L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l34 lab=compete}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l35 lab=cmp_b}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mcmpn L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l37 lab=cmp_b}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 lab=compete}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Menp
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l42 lab=pu_b}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l43 lab=enable}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Menn
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=l45 lab=enable}
C {devices/lab_pin.sym} 180 100 0 0 {name=l46 lab=pu_b}
C {devices/lab_pin.sym} 220 130 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 220 100 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=Msamplep2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 310 0 1 {name=l49 lab=sample_mid}
C {devices/lab_pin.sym} 380 340 0 0 {name=l50 lab=sample}
C {devices/lab_pin.sym} 420 370 0 1 {name=l51 lab=sample_inverted}
C {devices/lab_pin.sym} 420 340 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Msamplen2
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 lab=sample_inverted}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=pu_b}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 340 0 0 {name=Ms_bp2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 310 0 1 {name=l57 lab=s_b_mid}
C {devices/lab_pin.sym} 780 340 0 0 {name=l58 lab=sample}
C {devices/lab_pin.sym} 820 370 0 1 {name=l59 lab=s_b}
C {devices/lab_pin.sym} 820 340 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Ms_bn2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l61 lab=s_b}
C {devices/lab_pin.sym} 780 500 0 0 {name=l62 lab=pu_b}
C {devices/lab_pin.sym} 820 530 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 820 500 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=Mcmp2p
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l66 lab=cmp_b}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l67 lab=cmp}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mcmp2n
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l69 lab=cmp}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l70 lab=cmp_b}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l72 lab=VSSA}
