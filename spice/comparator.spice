* Comparator: switched-capacitor reference subtraction before a StrongARM latch

.subckt comparator vdd vss inp inn refp refn vrefn phi1 phi1b lp out

* bottom plates, taps while phi1 is low, v2 at the start of phi1
* The taps are held through both phase gaps as well as phi2, so the plates carry their taps
* from power-up and the first decision after the clock starts already has its threshold.
* The tap switches open on the same edge as the gate reset and should turn off earlier in it,
* because their sources sit near mid-rail and the reset's at vrefn, so each plate keeps the
* charge that its tap switch leaves. The v2 switch, which is alike, leaves about the same
* charge when it opens, and the two cancel.
xtap_pn refp phi1b bottom_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; LVT gate, the taps sit near mid-rail
xtap_pp refp phi1 bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; shortest LVT pfet
xtap_nn refn phi1b bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap_np refn phi1 bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinput_pn inp track bottom_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; a few kohm, settles the plate in well under 1 ns
xinput_pp inp track_bar bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinput_nn inn track bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinput_np inn track_bar bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* coupling capacitors
xcouple_p gate_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, about twice the input gate
xcouple_n gate_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* The plates float once the v2 switches open. These capacitors hold the signal on them against
* the pair's gate capacitance, and keep the boost step on the plates inside the rails.
xhold_p bottom_p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, keeps about 0.65 of the signal at the gates
xhold_n bottom_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* gate reset to vrefn while phi1 is low, which keeps the input pair off
* The gates are lifted into conduction by fire through the boost capacitors, so the pair's
* common node stays near ground and does not drag the floating gates when the latch fires.
xboost_p gate_p fire sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74 ; 15 fF, lifts the gates by about 0.65 V
xboost_n gate_n fire sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xreset_p gate_p phi1b vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, 180 ns to settle
xreset_n gate_n phi1b vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* StrongARM latch
xpair_p node_p gate_p common vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, 3.4 mV sigma between the two
xpair_n node_n gate_n common vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail common fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, so the drains fall slowly enough for the cross pair to follow
xcross_np latch_p latch_n node_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_nn latch_n latch_p node_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_lp latch_p fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_ln latch_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_np node_p fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprecharge_nn node_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch node load
* The drains fall fast and pull the opposite latch node through the cross pair's gate, which
* starts the regeneration the wrong way for inputs of a few tens of mV. 5 fF on each latch node
* keeps that coupling well under the signal.
xload_p latch_p vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 5 fF
xload_n latch_n vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* output and its twin
* The latch holds its decision until fire falls, after phi1. The twin inverter gives both
* latch nodes the same load.
xout_p out latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xout_n out latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtwin_p twin latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtwin_n twin latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay after phi1
xdelay phi1 slow vss sky130_fd_pr__res_high_po w=0.35 l=290 ; about 265 kohm into 240 fF, v2 switches open 27.6 ns after phi1 at ff_cold
xdelay_cap slow vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* longer delay with lp high
* At a quarter of its current OTA2 recovers from the charge sharing about 2.5 times more slowly,
* so lp puts a second capacitor on slow. Its switch sits on the bottom plate, where it is fully
* on at every corner, and with lp low slow sees only the switch's junction in series.
xdelay_lp slow slow_plate sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; 740 fF, v2 switches open about 120 ns after phi1 at tt
xdelay_lp_switch slow_plate lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* v2 switch enable, track = phi1 and not slow
xtrack_p1 track_mid phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrack_p2 track slow track_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, for a threshold near 0.75 V
xtrack_n1 track phi1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrack_n2 track slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrack_bar_p track_bar track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrack_bar_n track_bar track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fire
* The first inverter's threshold on the slow ramp sits above the track gate's, and its long nmos
* pulls slow_bar down slowly, so the latch fires 9 ns or more after the v2 switches open.
xslow_bar_p slow_bar slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_bar_n slow_bar slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the gap at cold ss, where the threshold drops
xfire_p fire slow_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfire_n fire slow_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cwbottom_p bottom_p vss 2f
cwbottom_n bottom_n vss 2f
cwgate_p gate_p vss 1f
cwgate_n gate_n vss 1f
cwnode_p node_p vss 1f
cwnode_n node_n vss 1f
cwlatch_p latch_p vss 1f
cwlatch_n latch_n vss 1f
cwcommon common vss 1f
cwfire fire vss 2f
cwtrack track vss 2f
cwtrack_bar track_bar vss 2f
cwslow slow vss 1f
cwslow_plate slow_plate vss 1f
cwout out vss 1f
.ends comparator
