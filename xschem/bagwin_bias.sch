v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND MIRROR} -40 -140 0 0 0.3 0.3 {}
T {POWER-DOWN CLAMPS} 760 -140 0 0 0.3 0.3 {}
T {BOOST} -40 160 0 0 0.3 0.3 {}
T {opens ibias in power-down} -40 -100 0 0 0.15 0.15 {}
T {vbn diode, 1 uA} 160 -100 0 0 0.15 0.15 {}
T {copies ibias into the vbp diode, with Mln1} 360 -100 0 0 0.15 0.15 {}
T {vbp diode, 4/0.5 unit of the tails, with Mdp1} 560 -100 0 0 0.15 0.15 {}
T {holds vbn at VSSA} 760 -100 0 0 0.15 0.15 {}
T {holds vbp at VDDA} 960 -100 0 0 0.15 0.15 {}
T {local boost_b, L 0.5 for leakage} 1160 -100 0 0 0.15 0.15 {}
T {second vbp leg, 1 uA: 2 uA halve the line impedance against the OTAs,} 1560 -100 0 0 0.15 0.15 {}
T {which settle on a third of their tail after boost} 1560 -80 0 0 0.15 0.15 {}
T {about 4 uA while boost is high} -40 200 0 0 0.15 0.15 {}
T {vbn replica, four unit diodes} 160 200 0 0 0.15 0.15 {}
T {minimum size to keep the kick on vbn small} 960 200 0 0 0.15 0.15 {}
T {empties rep so the boost draws nothing} 1160 200 0 0 0.15 0.15 {}
T {vbp replica legs, four unit nfets} -40 500 0 0 0.15 0.15 {}
T {four 4/0.5 unit pfet diodes} 760 500 0 0 0.15 0.15 {}
T {minimum size, no DC current} 1560 500 0 0 0.15 0.15 {}
T {Unit devices are repeated rather than widened, because nf and wide single devices
fall into other model bins and would break the replica ratio.} -40 780 0 0 0.2 0.2 {}
T {holds xp at VDDA while boost is low} 1840 556 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=pu}
C {devices/ipin.sym} -400 -20 0 0 {name=p5 lab=pu_b}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=boost}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -400 40 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 70 0 0 {name=p9 lab=enable}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pu}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdn L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mln L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdp L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mln1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mdp1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l107 lab=vbp}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mcn L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=pu_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mcp L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=enable}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mbip L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=boost}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=boost_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mbin L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=boost_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=boost}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mbs L=2.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=boost_b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 lab=rep}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mrep0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l37 lab=rep}
C {devices/lab_pin.sym} 180 300 0 0 {name=l38 lab=rep}
C {devices/lab_pin.sym} 220 330 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 220 300 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mrep1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l41 lab=rep}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=rep}
C {devices/lab_pin.sym} 420 330 0 0 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mrep2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=rep}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=rep}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mrep3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l49 lab=rep}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 lab=rep}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Msr L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l53 lab=rep}
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 lab=boost}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mrz L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 lab=rep}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=boost_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mbln0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 lab=xp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=rep}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mbln1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l65 lab=xp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 lab=rep}
C {devices/lab_pin.sym} 220 630 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 220 600 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mbln2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=rep}
C {devices/lab_pin.sym} 420 630 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mbln3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l73 lab=xp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 lab=rep}
C {devices/lab_pin.sym} 620 630 0 0 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mbdp0 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 780 600 0 0 {name=l78 lab=xp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l79 lab=xp}
C {devices/lab_pin.sym} 820 600 0 0 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=Mbdp1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 lab=xp}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l83 lab=xp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mbdp2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=xp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=xp}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=Mbdp3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l90 lab=xp}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l91 lab=xp}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Msp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l93 lab=xp}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l94 lab=boost}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=Mxph
W=0.42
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
C {devices/lab_pin.sym} 1820 570 0 1 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l98 lab=boost}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l99 lab=xp}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l100 lab=VDDA}
