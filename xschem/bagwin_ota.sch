v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL} -200 -640 0 0 0.4 0.4 {}
T {INPUT PAIR} -200 -400 0 0 0.4 0.4 {}
T {LOADS} -200 -160 0 0 0.4 0.4 {}
T {OUTPUT} 520 -640 0 0 0.4 0.4 {}
T {CLAMP AND COMPENSATION} 520 -160 0 0 0.4 0.4 {}
T {three 4/0.5 units of the vbp diode, 3 uA, low Vdsat for a 1.4 V winner} -120 -524 0 0 0.15 0.15 {}
T {second tail unit} 40 -524 0 0 0.15 0.15 {}
T {40/0.5 nf=4, wide and short for Vsg headroom at ss_cold} -80 -284 0 0 0.15 0.15 {}
T {matched to Minp} 160 -284 0 0 0.15 0.15 {}
T {1/5, long so its mismatch stays small at the input} -80 -44 0 0 0.15 0.15 {}
T {matched diode} 160 -44 0 0 0.15 0.15 {}
T {1/5 mirror into the pfet side} 320 -44 0 0 0.15 0.15 {}
T {2/2.5 diode, long for offset, pole above 15 MHz} 560 -524 0 0 0.15 0.15 {}
T {output ratio 2 from two repeated units} 720 -524 0 0 0.15 0.15 {}
T {second output unit} 880 -524 0 0 0.15 0.15 {}
T {output sink, ratio 2 from two units} 720 -284 0 0 0.15 0.15 {}
T {second sink unit} 880 -284 0 0 0.15 0.15 {}
T {0.5/0.5, holds g at VSSA, L for leakage} 560 -44 0 0 0.15 0.15 {}
T {about 40 kohm, zero near the lowest mirror pole} 720 -64 0 0 0.15 0.15 {}
T {0.46 pF sets the loop unity gain near 8 MHz} 880 -64 0 0 0.15 0.15 {}
T {holds dp at VSSA off compete, takes the tail current} -80 116 0 0 0.15 0.15 {}
T {holds dn at VSSA, so no output current fights the clamp} 160 116 0 0 0.15 0.15 {}
T {holds pm at VDDA, output pull-up off} 320 116 0 0 0.15 0.15 {}
T {third tail unit} 200 -604 0 0 0.15 0.15 {}
T {holds the tail and the pair well at VSSA in power-down} 480 116 0 0 0.15 0.15 {}
C {devices/iopin.sym} -560 -620 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -560 -590 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -540 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -540 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -500 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -540 -450 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -540 -420 0 0 {name=p7 lab=cmp_b}
C {devices/ipin.sym} -540 -390 0 0 {name=p8 lab=cmp}
C {devices/ipin.sym} -540 -360 0 0 {name=p9 lab=pu_b}
C {sky130_fd_pr/pfet_01v8.sym} -160 -560 0 0 {name=Mtail0
W=4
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
C {devices/lab_pin.sym} -140 -530 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -180 -560 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -140 -590 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} -140 -560 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=Mtail1
W=4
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -120 -320 0 0 {name=Minp
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} -100 -290 0 1 {name=l13 lab=dp}
C {devices/lab_pin.sym} -140 -320 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} -100 -350 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} -100 -320 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 120 -320 0 0 {name=Minn
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 140 -290 0 1 {name=l17 lab=dn}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -120 -80 0 0 {name=Mdp
W=1
L=5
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
C {devices/lab_pin.sym} -100 -110 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l22 lab=dp}
C {devices/lab_pin.sym} -100 -50 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 120 -80 0 0 {name=Mdn
W=1
L=5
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
C {devices/lab_pin.sym} 140 -110 0 1 {name=l25 lab=dn}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 140 -50 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 280 -80 0 0 {name=Mmn
W=1
L=5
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
C {devices/lab_pin.sym} 300 -110 0 1 {name=l29 lab=pm}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 0 {name=Mdpp
W=2
L=2.5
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
C {devices/lab_pin.sym} 540 -530 0 1 {name=l33 lab=pm}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l34 lab=pm}
C {devices/lab_pin.sym} 540 -590 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 540 -560 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 680 -560 0 0 {name=Mop0
W=2
L=2.5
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
C {devices/lab_pin.sym} 700 -530 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l38 lab=pm}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 840 -560 0 0 {name=Mop1
W=2
L=2.5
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
C {devices/lab_pin.sym} 860 -530 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l42 lab=pm}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 680 -320 0 0 {name=Mon0
W=1
L=5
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
C {devices/lab_pin.sym} 700 -350 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l46 lab=dp}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 -320 0 0 {name=Mon1
W=1
L=5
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
C {devices/lab_pin.sym} 860 -350 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l50 lab=dp}
C {devices/lab_pin.sym} 860 -290 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 860 -320 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 520 -80 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 540 -110 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l54 lab=cmp_b}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 680 -100 0 0 {name=Rcomp
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l58 lab=cz}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l59 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=Ccomp model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l60 lab=cz}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l61 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} -120 160 0 0 {name=Mdph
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 130 0 1 {name=l62 lab=dp}
C {devices/lab_pin.sym} -140 160 0 0 {name=l63 lab=cmp_b}
C {devices/lab_pin.sym} -100 190 0 1 {name=l64 lab=VSSA}
C {devices/lab_pin.sym} -100 160 0 1 {name=l65 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 120 160 0 0 {name=Mdnh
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 130 0 1 {name=l66 lab=dn}
C {devices/lab_pin.sym} 100 160 0 0 {name=l67 lab=cmp_b}
C {devices/lab_pin.sym} 140 190 0 1 {name=l68 lab=VSSA}
C {devices/lab_pin.sym} 140 160 0 1 {name=l69 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 280 160 0 0 {name=Mpmh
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
C {devices/lab_pin.sym} 300 130 0 1 {name=l70 lab=VDDA}
C {devices/lab_pin.sym} 260 160 0 0 {name=l71 lab=cmp}
C {devices/lab_pin.sym} 300 190 0 1 {name=l72 lab=pm}
C {devices/lab_pin.sym} 300 160 0 1 {name=l73 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 160 -560 0 0 {name=Mtail2
W=4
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
C {devices/lab_pin.sym} 180 -590 0 1 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} 140 -560 0 0 {name=l75 lab=vbp}
C {devices/lab_pin.sym} 180 -530 0 1 {name=l76 lab=tail}
C {devices/lab_pin.sym} 180 -560 0 1 {name=l77 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=Mtailh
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 130 0 1 {name=l78 lab=tail}
C {devices/lab_pin.sym} 420 160 0 0 {name=l79 lab=pu_b}
C {devices/lab_pin.sym} 460 190 0 1 {name=l80 lab=VSSA}
C {devices/lab_pin.sym} 460 160 0 1 {name=l81 lab=VSSA}
