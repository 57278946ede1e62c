* quantizer driven by OTA2, its CMFB and Ci2 holding v2 as in phi1, all four phases

.include ../spice/quantizer.spice
.include sources.spi

.param cm=0
.param level1=-0.4286 level2=-0.2857 level3=-0.1429 level4=0 level5=0.1429 level6=0.2857 level7=0.4286

* read times in each cycle
* The outputs are read where phi1e falls and the logic registers them. v2 is read as OTA2 holds
* it late in phi1, 150 ns into the cycle at 20 kHz, long after the v2 switches have opened.
.param read_time={phi1e_fall} hold_time={phi1e_fall - 34.3n}
.csparam tperiod={period}
.csparam tread={read_time}
.csparam thold={hold_time}

* Cycle 0 starts from the operating point with v2 forced. Cycles 1 to 7 each test one
* comparator, in order, at the level that the phi2 before them set, with v2's common mode cm
* away from vcm.

* bias
xbias vdd 0 lp ibias1 ibias2 bias
xload1 ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* phase inverses, as in integrator2
xphi1_p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi1_n phi1b phi1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi2_p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi2_n phi2b phi2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA2 with Ci2 and its common-mode loop, as integrator2 holds them in phi1
* The common-mode shift of v2 enters as an offset of the CMFB's vcm.
vcm_shift vcm vcm_cmfb dc {-cm}
xota vdd 0 sumn sump outp outn cmfb vbcm ibias2 ota2
xcmfb vdd 0 outp outn vcm_cmfb vbcm cmfb phi1 phi1b phi2 phi2b cmfb
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wires of integrator2 and the modulator
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_outp outp 0 50f
cw_outn outn 0 50f

* setting v2 in phi2
* Early in phi2 the summing nodes are held at vrefn and the outputs at the wanted level, which
* charges Ci2 as the loop's integration would. The summing nodes are let go first, then the
* outputs, and OTA2 holds v2 in feedback for the last 90 ns of phi2 and through phi1. The level
* source steps just after phi1 falls, once every comparator has decided.
.param level_change={phi1_fall + 3n}
.param force_on={phi2_rise + 5n} sum_off={phi2_fall - 97.5n} force_off={phi2_fall - 92.5n}
vsetp setp_src 0 pwl(0 {0.9 + cm + level1/2}
+ {period + level_change} {0.9 + cm + level1/2} {period + level_change + 1n} {0.9 + cm + level2/2}
+ {2*period + level_change} {0.9 + cm + level2/2} {2*period + level_change + 1n} {0.9 + cm + level3/2}
+ {3*period + level_change} {0.9 + cm + level3/2} {3*period + level_change + 1n} {0.9 + cm + level4/2}
+ {4*period + level_change} {0.9 + cm + level4/2} {4*period + level_change + 1n} {0.9 + cm + level5/2}
+ {5*period + level_change} {0.9 + cm + level5/2} {5*period + level_change + 1n} {0.9 + cm + level6/2}
+ {6*period + level_change} {0.9 + cm + level6/2} {6*period + level_change + 1n} {0.9 + cm + level7/2})
rsetp setp_src setp 50
vsetn setn_src 0 pwl(0 {0.9 + cm - level1/2}
+ {period + level_change} {0.9 + cm - level1/2} {period + level_change + 1n} {0.9 + cm - level2/2}
+ {2*period + level_change} {0.9 + cm - level2/2} {2*period + level_change + 1n} {0.9 + cm - level3/2}
+ {3*period + level_change} {0.9 + cm - level3/2} {3*period + level_change + 1n} {0.9 + cm - level4/2}
+ {4*period + level_change} {0.9 + cm - level4/2} {4*period + level_change + 1n} {0.9 + cm - level5/2}
+ {5*period + level_change} {0.9 + cm - level5/2} {5*period + level_change + 1n} {0.9 + cm - level6/2}
+ {6*period + level_change} {0.9 + cm - level6/2} {6*period + level_change + 1n} {0.9 + cm - level7/2})
rsetn setn_src setn 50

* force windows, the first from the operating point
vforce_first force_first 0 pwl(0 {vdd} {force_off} {vdd} {force_off + edge} 0)
vforce force_src force_first pulse(0 {vdd} {period + force_on} {edge} {edge} {force_off - force_on - edge} {period})
rforce force_src force 50
vforce_bar_first force_bar_first 0 pwl(0 0 {force_off} 0 {force_off + edge} {vdd})
vforce_bar force_bar_src force_bar_first pulse(0 {-vdd} {period + force_on} {edge} {edge} {force_off - force_on - edge} {period})
rforce_bar force_bar_src force_bar 50
vsum_first sum_first 0 pwl(0 {vdd} {sum_off} {vdd} {sum_off + edge} 0)
vsum sum_src sum_first pulse(0 {vdd} {period + force_on} {edge} {edge} {sum_off - force_on - edge} {period})
rsum sum_src sum_hold 50
xforce_p setp outp force force_bar vdd 0 tgate
xforce_n setn outn force force_bar vdd 0 tgate
xhold_p sump vrefn sum_hold 0 nswitch
xhold_n sumn vrefn sum_hold 0 nswitch

* CMFB node starts at vbcm, where the switched-capacitor loop brings it with v2 at vcm
vprime prime_src 0 pwl(0 {vdd} {force_off} {vdd} {force_off + edge} 0)
rprime prime_src prime 50
vprime_bar prime_bar_src 0 pwl(0 0 {force_off} 0 {force_off + edge} {vdd})
rprime_bar prime_bar_src prime_bar 50
xprime cmfb vbcm prime prime_bar vdd 0 tgate

xquant vdd 0 outp outn vrefp vrefn phi1 lp t0 t1 t2 t3 t4 t5 t6 quantizer

* logic inputs
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f
