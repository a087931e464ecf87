* Bench parts shared by the Bagwin benches. Not part of the macro.

* REFERENCE
* The chip's reference as a kit pfet mirror. Its diode leg and setting source sit on the
* bench-only supply vref, so VDDA carries only the current that the macro draws.
.subckt bench_reference VDDA vref ibias
xdiode pg pg vref vref sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iset pg 0 {iref_ua*1u}
xout ibias pg VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_reference

* REFERENCE OF A CASCADE
* One reference for both cores of a cascade, through a two-output mirror whose ratio error
* is 5 %. split=1 gives ibias_a the larger share, split=-1 gives it to ibias_b. Each output
* sits on its own core's supply, so that supply carries the current its core takes.
.subckt bench_reference_pair VDDA_A VDDA_B vref ibias_a ibias_b split=0
xdiode pg pg vref vref sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iset pg 0 {iref_ua*1u}
xout_a ibias_a pg VDDA_A VDDA_A sky130_fd_pr__pfet_01v8 L=2 W={2*(1+0.025*split)} nf=1
+ ad={0.29*2*(1+0.025*split)} as={0.29*2*(1+0.025*split)} pd={2*(2*(1+0.025*split)+0.29)} ps={2*(2*(1+0.025*split)+0.29)}
xout_b ibias_b pg VDDA_B VDDA_B sky130_fd_pr__pfet_01v8 L=2 W={2*(1-0.025*split)} nf=1
+ ad={0.29*2*(1-0.025*split)} as={0.29*2*(1-0.025*split)} pd={2*(2*(1-0.025*split)+0.29)} ps={2*(2*(1-0.025*split)+0.29)}
.ends bench_reference_pair

* VCOM JOINING WIRE
* The wire between the vcom pins of a cascade's two cores: 500 um of met4, 1 um wide, the
* longest the datasheet allows, as three pi sections. Per um it carries 56 mohm and
* 95.5 aF (area 10.7 aF/um2 and two edges at 42.4 aF/um), the kit's Magic extraction
* values at their high corner.
.subckt bench_vcom_wire end_a end_b
cwire0 end_a 0 7.96f
rwire0 end_a mid0 9.33
cwire1 mid0 0 15.92f
rwire1 mid0 mid1 9.33
cwire2 mid1 0 15.92f
rwire2 mid1 end_b 9.33
cwire3 end_b 0 7.96f
.ends bench_vcom_wire

* CONTROL DRIVER
* One sequencer output as the chip gives it: a kit buffer on VDDD. A second pulse from
* t_rise2 to t_fall2 is left beyond any run unless asked for.
.subckt bench_control out VDDD VSSD t_rise=1 t_fall=2 t_rise2=3 t_fall2=4
vcontrol in VSSD pwl(0 0 {t_rise} 0 {t_rise+1n} {vddd} {t_fall} {vddd} {t_fall+1n} 0
+ {t_rise2} 0 {t_rise2+1n} {vddd} {t_fall2} {vddd} {t_fall2+1n} 0)
xbuffer in VSSD VSSD VDDD VDDD out sky130_fd_sc_hd__buf_2
.ends bench_control

* HOT LOAD
* The next stage of a hot output: a kit flip-flop's D input on VDDD.
.subckt bench_hot_load hot VDDD VSSD
xflop VSSD hot VSSD VSSD VDDD VDDD q sky130_fd_sc_hd__dfxtp_1
.ends bench_hot_load

* SCORES
* Eight scores, each through its 10 kohm source. Channel 0 stands on shift, which the
* offset bench sweeps and the others tie to ground. With start_low=1 each score rises
* from 0 V at t_start in 10 ns; start_low=0 holds it from time zero for DC and AC
* analyses. nudge steps the score of channel nudge_channel at t_nudge, also in 10 ns.
.subckt bench_scores score0 score1 score2 score3 score4 score5 score6 score7
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 shift
+ level0=0.9 level1=0.9 level2=0.9 level3=0.9 level4=0.9 level5=0.9 level6=0.9 level7=0.9
+ start_low=1 t_start=20n nudge=0 nudge_channel=-1 t_nudge=1
vscore0 score0 shift pwl(0 {level0*(1-start_low)} {t_start} {level0*(1-start_low)} {t_start+10n} {level0}
+ {t_nudge} {level0} {t_nudge+10n} {level0 + (nudge_channel == 0 ? nudge : 0)})
vscore1 score1 0 pwl(0 {level1*(1-start_low)} {t_start} {level1*(1-start_low)} {t_start+10n} {level1}
+ {t_nudge} {level1} {t_nudge+10n} {level1 + (nudge_channel == 1 ? nudge : 0)})
vscore2 score2 0 pwl(0 {level2*(1-start_low)} {t_start} {level2*(1-start_low)} {t_start+10n} {level2}
+ {t_nudge} {level2} {t_nudge+10n} {level2 + (nudge_channel == 2 ? nudge : 0)})
vscore3 score3 0 pwl(0 {level3*(1-start_low)} {t_start} {level3*(1-start_low)} {t_start+10n} {level3}
+ {t_nudge} {level3} {t_nudge+10n} {level3 + (nudge_channel == 3 ? nudge : 0)})
vscore4 score4 0 pwl(0 {level4*(1-start_low)} {t_start} {level4*(1-start_low)} {t_start+10n} {level4}
+ {t_nudge} {level4} {t_nudge+10n} {level4 + (nudge_channel == 4 ? nudge : 0)})
vscore5 score5 0 pwl(0 {level5*(1-start_low)} {t_start} {level5*(1-start_low)} {t_start+10n} {level5}
+ {t_nudge} {level5} {t_nudge+10n} {level5 + (nudge_channel == 5 ? nudge : 0)})
vscore6 score6 0 pwl(0 {level6*(1-start_low)} {t_start} {level6*(1-start_low)} {t_start+10n} {level6}
+ {t_nudge} {level6} {t_nudge+10n} {level6 + (nudge_channel == 6 ? nudge : 0)})
vscore7 score7 0 pwl(0 {level7*(1-start_low)} {t_start} {level7*(1-start_low)} {t_start+10n} {level7}
+ {t_nudge} {level7} {t_nudge+10n} {level7 + (nudge_channel == 7 ? nudge : 0)})
rscore0 score0 vin0 10k
rscore1 score1 vin1 10k
rscore2 score2 vin2 10k
rscore3 score3 vin3 10k
rscore4 score4 vin4 10k
rscore5 score5 vin5 10k
rscore6 score6 vin6 10k
rscore7 score7 vin7 10k
.ends bench_scores

* HOT LOADS
* All eight hot outputs, each on its own flip-flop.
.subckt bench_hot_loads hot0 hot1 hot2 hot3 hot4 hot5 hot6 hot7 VDDD VSSD
xload0 hot0 VDDD VSSD bench_hot_load
xload1 hot1 VDDD VSSD bench_hot_load
xload2 hot2 VDDD VSSD bench_hot_load
xload3 hot3 VDDD VSSD bench_hot_load
xload4 hot4 VDDD VSSD bench_hot_load
xload5 hot5 VDDD VSSD bench_hot_load
xload6 hot6 VDDD VSSD bench_hot_load
xload7 hot7 VDDD VSSD bench_hot_load
.ends bench_hot_loads
