v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-UP} -40 -180 0 0 0.3 0.3 {}
T {SAMPLE PHASES} 360 -220 0 0 0.3 0.3 {}
T {COMPETE} 1160 -180 0 0 0.3 0.3 {}
T {pu_b drives every power-down hold} -40 -140 0 0 0.15 0.15 {}
T {small first stage} 360 -140 0 0 0.15 0.15 {}
T {s drives eight gates and their dummies} 560 -140 0 0 0.15 0.15 {}
T {NOR of sample and pu_b, one stage, leads s by under 1 ns} 760 -140 0 0 0.15 0.15 {}
T {eight pull-up enables and the preset gate} 1160 -140 0 0 0.15 0.15 {}
T {Every device has L = 0.5 um, so the inverters leak little in power-down. The inputs come
from kit buffers on VDDD, which can sit 0.2 V below VDDA, and each input pfet then sees 0.2 V.} -40 260 0 0 0.2 0.2 {}
T {pu on VDDA for the power-down holds} 240 -104 0 0 0.15 0.15 {}
T {NOR with pu_b, gates closed in power-down} 440 296 0 0 0.15 0.15 {}
T {stack of two at 8/0.5 keeps the rise of s_b} 840 296 0 0 0.15 0.15 {}
T {cmp for the eight sink enables} 1440 -104 0 0 0.15 0.15 {}
T {PRESET} 1160 220 0 0 0.3 0.3 {}
T {BUFFER HOLD} 1960 220 0 0 0.3 0.3 {}
T {hold is high in power-down and during boost, when the tails turn on and would kick every vb} 1960 260 0 0 0.15 0.15 {}
T {NAND of s, enable and cmp_b: g follows its score while sampling, never in power-down or compete} 1160 260 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=pu}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=sample}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=compete}
C {devices/ipin.sym} -400 180 0 0 {name=p13 lab=boost}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=pu_b}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=s}
C {devices/opin.sym} -400 40 0 0 {name=p8 lab=s_b}
C {devices/opin.sym} -400 60 0 0 {name=p9 lab=cmp_b}
C {devices/opin.sym} -400 90 0 0 {name=p10 lab=enable}
C {devices/opin.sym} -400 120 0 0 {name=p11 lab=cmp}
C {devices/opin.sym} -400 150 0 0 {name=p12 lab=pre_b}
C {devices/opin.sym} -400 210 0 0 {name=p14 lab=hold}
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=Mprep0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l102 lab=s}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l103 lab=pre_b}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 340 0 0 {name=Mprep1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l106 lab=enable}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l107 lab=pre_b}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 0 {name=Mprep2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l110 lab=cmp_b}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l111 lab=pre_b}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Mpren0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l113 lab=pre_b}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l114 lab=s}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l115 lab=pren0}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=Mpren1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l117 lab=pren0}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l118 lab=enable}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l119 lab=pren1}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=Mpren2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l121 lab=pren1}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l122 lab=cmp_b}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l124 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 340 0 0 {name=Mboostp L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 310 0 1 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l202 lab=boost}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l203 lab=boost_b}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Mboostn L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l205 lab=boost_b}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l206 lab=boost}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l208 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 340 0 0 {name=Mholdp0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l209 lab=VDDA}
C {devices/lab_pin.sym} 2180 340 0 0 {name=l210 lab=enable}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l211 lab=hold}
C {devices/lab_pin.sym} 2220 340 0 1 {name=l212 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 340 0 0 {name=Mholdp1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 2380 340 0 0 {name=l214 lab=boost_b}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l215 lab=hold}
C {devices/lab_pin.sym} 2420 340 0 1 {name=l216 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=Mholdn0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l217 lab=hold}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l218 lab=enable}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l219 lab=holdn}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l220 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=Mholdn1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l221 lab=holdn}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l222 lab=boost_b}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l224 lab=VSSA}
