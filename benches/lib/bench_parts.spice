* Bench parts shared by the Bagwin benches. Not part of the macro.

* REFERENCE
* The chip's reference as a kit pfet mirror. Its diode leg and setting source sit on the
* bench-only supply vref, so VDDA carries only the current that the macro draws.
.subckt bench_reference VDDA vref ibias
xdiode pg pg vref vref sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iset pg 0 {iref_ua*1u}
xout ibias pg VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_reference

* CONTROL DRIVER
* One sequencer output as the chip gives it: a kit buffer on VDDD.
.subckt bench_control out VDDD VSSD t_rise=1 t_fall=2
vcontrol in VSSD pwl(0 0 {t_rise} 0 {t_rise+1n} {vddd} {t_fall} {vddd} {t_fall+1n} 0)
xbuffer in VSSD VSSD VDDD VDDD out sky130_fd_sc_hd__buf_2
.ends bench_control

* HOT LOAD
* The next stage of a hot output: a kit flip-flop's D input on VDDD.
.subckt bench_hot_load hot VDDD VSSD
xflop VSSD hot VSSD VSSD VDDD VDDD q sky130_fd_sc_hd__dfxtp_1
.ends bench_hot_load
