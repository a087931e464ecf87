v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL} -200 -640 0 0 0.4 0.4 {}
T {INPUT PAIR} -200 -400 0 0 0.4 0.4 {}
T {LOADS} -200 -160 0 0 0.4 0.4 {}
T {PFET MIRROR AND OUTPUT} 480 -640 0 0 0.4 0.4 {}
T {OUTPUT ENABLES} 480 -400 0 0 0.4 0.4 {}
T {COMPENSATION} 800 -160 0 0 0.4 0.4 {}
T {POWER-DOWN HOLDS} -200 80 0 0 0.4 0.4 {}
T {three 4/0.5 units of the vbp diode, 3 uA, low Vdsat for a 1.4 V winner;
this one alone runs while the gates sample} -120 -524 0 0 0.15 0.15 {}
T {second tail unit, switched} 40 -524 0 0 0.15 0.15 {}
T {third tail unit, switched} 200 -604 0 0 0.15 0.15 {}
T {100/0.5 nf=10, short for Vsg headroom, wide for offset} -80 -284 0 0 0.15 0.15 {}
T {matched to Minp} 160 -284 0 0 0.15 0.15 {}
T {1/5, long so its mismatch stays small at the input} -80 -44 0 0 0.15 0.15 {}
T {matched diode} 160 -44 0 0 0.15 0.15 {}
T {two 1/5 units, pfet branch at twice the pair current} 320 -44 0 0 0.15 0.15 {}
T {second unit} 480 -44 0 0 0.15 0.15 {}
T {two 2/2.5 diode units, long for offset} 560 -524 0 0 0.15 0.15 {}
T {second diode unit} 720 -524 0 0 0.15 0.15 {}
T {output ratio 2 from two units} 880 -524 0 0 0.15 0.15 {}
T {second output unit} 1040 -524 0 0 0.15 0.15 {}
T {4/0.15, a few mV at 3 uA, opens the pull-up off compete} 560 -284 0 0 0.15 0.15 {}
T {2/0.15, opens the sink off compete} 720 -284 0 0 0.15 0.15 {}
T {output sink, ratio 2 from two units} 880 -284 0 0 0.15 0.15 {}
T {second sink unit} 1040 -284 0 0 0.15 0.15 {}
T {about 46 kohm, zero near the lowest mirror pole} 880 -64 0 0 0.15 0.15 {}
T {about 0.47 pF, loop unity gain near 8 MHz with 50 degrees at ff_hot} 1040 -64 0 0 0.15 0.15 {}
T {holds dp at VSSA in power-down} -80 196 0 0 0.15 0.15 {}
T {holds dn at VSSA in power-down} 160 196 0 0 0.15 0.15 {}
T {holds pm at VDDA in power-down} 320 196 0 0 0.15 0.15 {}
T {holds the tail and the pair well at VSSA in power-down} 480 196 0 0 0.15 0.15 {}
T {0.5/0.5, holds g at VSSA in power-down, L for leakage} 640 196 0 0 0.15 0.15 {}
T {Off compete the two enables open the output, so the mirrors stay biased
while g keeps its preset, and compete starts the OTA at once.
From power-up until the gates stop sampling, Mtail1 and Mtail2 are switched out, so the
OTA idles on a third of its tail. Mtail1 joins at hold and Mtail2 at compete, which
splits the mirrors' step between the two edges: the hold phase's current stays well under
the limit, and compete starts on two thirds of the tail, which slows the decision by
under 1 % against joining both units at hold. Mtsw1 joins Mtail1 whenever compete is high, as in the offset bench,
which samples and competes at once.} -200 300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -560 -620 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -560 -590 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -540 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -540 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -500 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -540 -450 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -540 -420 0 0 {name=p7 lab=cmp_b}
C {devices/ipin.sym} -540 -390 0 0 {name=p8 lab=cmp}
C {devices/ipin.sym} -540 -360 0 0 {name=p9 lab=pu_b}
C {devices/ipin.sym} -540 -330 0 0 {name=p10 lab=enable}
C {devices/ipin.sym} -540 -300 0 0 {name=p11 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} -160 -560 0 0 {name=Mtail0 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -590 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -180 -560 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -140 -530 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} -140 -560 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=Mtail1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l7 lab=tsrc}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 160 -560 0 0 {name=Mtail2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -590 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 140 -560 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 180 -530 0 1 {name=l11 lab=tsrc2}
C {devices/lab_pin.sym} 180 -560 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -120 -320 0 0 {name=Minp L=0.5 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -350 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} -140 -320 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} -100 -290 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} -100 -320 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 120 -320 0 0 {name=Minn L=0.5 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 140 -290 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -120 -80 0 0 {name=Mdp L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -110 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l22 lab=dp}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 120 -80 0 0 {name=Mdn L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -110 0 1 {name=l25 lab=dn}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 280 -80 0 0 {name=Mmn0 L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l29 lab=pm}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=Mmn1 L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -110 0 1 {name=l33 lab=pm}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 0 {name=Mdpp0 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l38 lab=pm}
C {devices/lab_pin.sym} 540 -530 0 1 {name=l39 lab=pm}
C {devices/lab_pin.sym} 540 -560 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 680 -560 0 0 {name=Mdpp1 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l42 lab=pm}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l43 lab=pm}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 840 -560 0 0 {name=Mop0 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l46 lab=pm}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l47 lab=pout}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=Mop1 L=2.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l50 lab=pm}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l51 lab=pout}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 520 -320 0 0 {name=Mpe L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l53 lab=pout}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l54 lab=cmp_b}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 680 -320 0 0 {name=Mne L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l58 lab=cmp}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l59 lab=nout}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 -320 0 0 {name=Mon0 L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l61 lab=nout}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l62 lab=dp}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=Mon1 L=5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l65 lab=nout}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l66 lab=dp}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 840 -100 0 0 {name=Rcomp
W=0.35
L=48
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l70 lab=cz}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=Ccomp model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l72 lab=cz}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l73 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -560 0 0 {name=Mtsw0 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -590 0 1 {name=l94 lab=tsrc}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l95 lab=s}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l96 lab=tail}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l97 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -440 0 0 {name=Mtsw1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l98 lab=tsrc}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l99 lab=cmp_b}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l100 lab=tail}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l101 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -320 0 0 {name=Mtsw2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -350 0 1 {name=l102 lab=tsrc2}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l103 lab=cmp_b}
C {devices/lab_pin.sym} 340 -290 0 1 {name=l104 lab=tail}
C {devices/lab_pin.sym} 340 -320 0 1 {name=l105 lab=VDDA}
T {2/0.15, joins Mtail1 once sampling ends} 360 -524 0 0 0.15 0.15 {}
T {2/0.15, joins Mtail1 while compete is high} 360 -404 0 0 0.15 0.15 {}
T {2/0.15, joins Mtail2 while compete is high} 360 -284 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 160 0 0 {name=Mdph L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 130 0 1 {name=l74 lab=dp}
C {devices/lab_pin.sym} -140 160 0 0 {name=l75 lab=pu_b}
C {devices/lab_pin.sym} -100 190 0 1 {name=l76 lab=VSSA}
C {devices/lab_pin.sym} -100 160 0 1 {name=l77 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 120 160 0 0 {name=Mdnh L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 130 0 1 {name=l78 lab=dn}
C {devices/lab_pin.sym} 100 160 0 0 {name=l79 lab=pu_b}
C {devices/lab_pin.sym} 140 190 0 1 {name=l80 lab=VSSA}
C {devices/lab_pin.sym} 140 160 0 1 {name=l81 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 280 160 0 0 {name=Mpmh L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 1 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} 260 160 0 0 {name=l83 lab=enable}
C {devices/lab_pin.sym} 300 190 0 1 {name=l84 lab=pm}
C {devices/lab_pin.sym} 300 160 0 1 {name=l85 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=Mtailh L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 1 {name=l86 lab=tail}
C {devices/lab_pin.sym} 420 160 0 0 {name=l87 lab=pu_b}
C {devices/lab_pin.sym} 460 190 0 1 {name=l88 lab=VSSA}
C {devices/lab_pin.sym} 460 160 0 1 {name=l89 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=Mclamp L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l90 lab=out}
C {devices/lab_pin.sym} 580 160 0 0 {name=l91 lab=pu_b}
C {devices/lab_pin.sym} 620 190 0 1 {name=l92 lab=VSSA}
C {devices/lab_pin.sym} 620 160 0 1 {name=l93 lab=VSSA}
