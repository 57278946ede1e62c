* OTA1: folded cascode for the first integrator

.subckt ota1 vdd vss inp inn outp outn cmfb vbcm ibias

* reference diode at the ibias pin
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; 10 uA at gm/Id near 12, keeps the ibias pin above 0.4 V at ss_cold

* current sources
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=605 l=2 nf=44 ad=87.725 as=91.71 pd=617.76 ps=645.84 ; 107 uA, 1.8% under 11x the reference to offset its larger vsd, so each fold draws what the replica predicts
xsource_p source_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=308 l=2 nf=22 ad=44.66 as=48.72 pd=314.38 ps=342.96 ; 55 uA per output branch, equal to half the tail so slewing is symmetric
xsource_n source_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=308 l=2 nf=22 ad=44.66 as=48.72 pd=314.38 ps=342.96

* input pair, body tied to its own source
xinput_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 ; gm/Id about 11 at 55 uA; l=1 for output resistance
xinput_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* folding sinks
* Four fifths of each sink sit on vbcm and a fifth on the CMFB node, which then carries about
* 0.3 pF of gate against 0.3 pF of sense capacitors. With whole sinks there, 4 pF of gate cut
* the sensing 40 times and let switch charge move the output common mode by a tenth of a volt.
xsink_p fold_p vbcm vss vss sky130_fd_pr__nfet_01v8 w=144 l=6 nf=11 ad=22.778 as=22.778 pd=160.571 ps=160.571 ; 88 uA, long so that its gm and flicker noise stay small against the input pair's, 90 mV above vdsat at tt
xsink_n fold_n vbcm vss vss sky130_fd_pr__nfet_01v8 w=144 l=6 nf=11 ad=22.778 as=22.778 pd=160.571 ps=160.571
* Each trim device is 11 single fingers, the replica's finger repeated. As one device with
* nf the kit's width binning put its current per finger 7% away from the replica's.
xtrim_p0 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76 ; 22 uA in all, l=2 trades flicker noise against load on the CMFB node
xtrim_p1 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p2 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p3 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p4 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p5 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p6 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p7 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p8 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p9 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_p10 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n0 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n1 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n2 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n3 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n4 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n5 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n6 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n7 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n8 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n9 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76
xtrim_n10 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76

* output cascodes
xcascode_np outp bias_ncas fold_p vss sky130_fd_pr__nfet_01v8 w=78.4 l=0.7 nf=8 ad=11.368 as=14.21 pd=80.72 ps=100.9 ; 55 uA at gm/Id 20 at tt, low density so that the swing's ends keep saturation at ff hot
xcascode_nn outn bias_ncas fold_n vss sky130_fd_pr__nfet_01v8 w=78.4 l=0.7 nf=8 ad=11.368 as=14.21 pd=80.72 ps=100.9
xcascode_pp outp bias_pcas source_p vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=16 ad=40.6 as=45.675 pd=284.64 ps=320.22 ; 55 uA at gm/Id 17 at tt, short to keep the source node pole high
xcascode_pn outn bias_pcas source_n vdd sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=16 ad=40.6 as=45.675 pd=284.64 ps=320.22

* replica of one folding branch at 1/11, its gate is the cmfb level
* Each replica device is one finger of its counterpart, because narrow single devices were
* 5% off in current and moved the output common mode by 30 mV.
xreplica_source replica_top ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; 10 uA, fingers of source_p
xreplica_pcas vbcm bias_pcas replica_top vdd sky130_fd_pr__pfet_01v8 w=50.8 l=0.5 nf=4 ad=7.366 as=11.049 pd=51.96 ps=77.94 ; density of the pmos cascode, so the replica source sees the vsd of source_p
xreplica_cascode vbcm bias_ncas replica_fold vss sky130_fd_pr__nfet_01v8 w=14.28 l=0.7 nf=2 ad=2.071 as=4.141 pd=14.86 ps=29.72 ; density of the output cascode
xreplica_sink replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=13.09 l=6 nf=1 ad=3.796 as=3.796 pd=26.76 ps=26.76 ; one finger of a folding sink
xreplica_trim replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 nf=1 ad=0.316 as=0.316 pd=2.76 ps=2.76 ; one finger of a trim device

* nmos cascode bias
xncas_source bias_ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xncas_diode bias_ncas bias_ncas ncas_mid vss sky130_fd_pr__nfet_01v8 w=7.14 l=0.7 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86 ; current density of the output cascode
xncas_floor ncas_mid bias_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; triode floor, sets the folding nodes near 0.26 V at tt

* pmos cascode bias
* Its sink has a mirror of its own. Taken from vbcm, it closed a loop through the replica's
* pmos cascode that had a second, dead operating point with vbcm at ground.
xpcas_source pcas_ref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xpcas_mirror pcas_ref pcas_ref vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2.5 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; sink density
xpcas_sink bias_pcas pcas_ref vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2.5 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 5 uA, copy of the mirror diode
xpcas_diode bias_pcas bias_pcas pcas_mid vdd sky130_fd_pr__pfet_01v8 w=25.6 l=0.5 nf=2 ad=3.712 as=7.424 pd=26.18 ps=52.36 ; current density of the pmos cascode
xpcas_ceiling pcas_mid bias_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; triode ceiling, keeps the pmos sources 0.23 V below vdd at tt

* wire estimates
cwire1 tail vss 10f
cwire2 fold_p vss 10f
cwire3 fold_n vss 10f
cwire4 source_p vss 5f
cwire5 source_n vss 5f
cwire6 outp vss 5f
cwire7 outn vss 5f
cwire8 bias_ncas vss 5f
cwire9 bias_pcas vss 5f
cwire10 vbcm vss 3f
cwire11 ibias vss 5f
cwire12 replica_top vss 2f
cwire13 pcas_ref vss 2f

.ends ota1
