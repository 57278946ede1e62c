* OTA2: folded cascode for the second integrator

.subckt ota2 vdd vss inp inn outp outn cmfb vbcm ibias

* reference diode at the ibias pin
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; 10 uA at gm/Id near 12, keeps the ibias pin above 0.4 V at ss_cold

* current sources
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=192.5 l=2 nf=14 ad=27.913 as=31.9 pd=196.56 ps=224.64 ; 34 uA, 1.8% under 3.5x the reference for the same reason as in ota1
xsource_p source_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=2 nf=7 ad=16.24 as=16.24 pd=114.32 ps=114.32 ; 17.5 uA per output branch, half the tail
xsource_n source_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=98 l=2 nf=7 ad=16.24 as=16.24 pd=114.32 ps=114.32

* input pair, body tied to its own source
xinput_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 ; gm/Id about 12 at 17.5 uA; l=1 for output resistance
xinput_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16

* folding sinks
* A fifth of each sink sits on the CMFB node, as in ota1, to keep that node light
xsink_p fold_p vbcm vss vss sky130_fd_pr__nfet_01v8 w=37.87 l=2.5 nf=7 ad=6.276 as=6.276 pd=45.6 ps=45.6 ; 28 uA near weak inversion, so 0.25 V of vds is enough
xsink_n fold_n vbcm vss vss sky130_fd_pr__nfet_01v8 w=37.87 l=2.5 nf=7 ad=6.276 as=6.276 pd=45.6 ps=45.6
* Each trim device is 7 single fingers, the replica's finger repeated. As one device with
* nf the kit's width binning put its current per finger 7% away from the replica's.
xtrim_p0 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66 ; 7 uA in all, short to keep the CMFB node light
xtrim_p1 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_p2 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_p3 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_p4 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_p5 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_p6 fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n0 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n1 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n2 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n3 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n4 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n5 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
xtrim_n6 fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66

* output cascodes
xcascode_np outp bias_ncas fold_p vss sky130_fd_pr__nfet_01v8 w=24.84 l=0.7 nf=3 ad=4.802 as=4.802 pd=34.28 ps=34.28 ; 17.5 uA at gm/Id 20 at tt, low density so that the swing's ends keep saturation at ff hot
xcascode_nn outn bias_ncas fold_n vss sky130_fd_pr__nfet_01v8 w=24.84 l=0.7 nf=3 ad=4.802 as=4.802 pd=34.28 ps=34.28
xcascode_pp outp bias_pcas source_p vdd sky130_fd_pr__pfet_01v8 w=132.9 l=0.5 nf=12 ad=19.27 as=22.482 pd=136.38 ps=159.11 ; 17.5 uA at gm/Id 17 at tt, short to keep the source node pole high
xcascode_pn outn bias_pcas source_n vdd sky130_fd_pr__pfet_01v8 w=132.9 l=0.5 nf=12 ad=19.27 as=22.482 pd=136.38 ps=159.11

* replica of one folding branch at 1/7, its gate is the cmfb level
* Each replica device is one finger of its counterpart, as in ota1.
xreplica_source replica_top ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA, fingers of source_p
xreplica_pcas vbcm bias_pcas replica_top vdd sky130_fd_pr__pfet_01v8 w=38.1 l=0.5 nf=3 ad=7.366 as=7.366 pd=51.96 ps=51.96 ; density of the pmos cascode, so the replica source sees the vsd of source_p
xreplica_cascode vbcm bias_ncas replica_fold vss sky130_fd_pr__nfet_01v8 w=7.14 l=0.7 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86 ; density of the output cascode
xreplica_sink replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=5.41 l=2.5 nf=1 ad=1.569 as=1.569 pd=11.4 ps=11.4 ; one finger of a folding sink
xreplica_trim replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=1 nf=1 ad=0.157 as=0.157 pd=1.66 ps=1.66 ; one finger of a trim device

* nmos cascode bias
xncas_source bias_ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xncas_diode bias_ncas bias_ncas ncas_mid vss sky130_fd_pr__nfet_01v8 w=7.14 l=0.7 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86 ; current density of the output cascode
xncas_floor ncas_mid bias_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; triode floor, sets the folding nodes near 0.24 V at tt

* pmos cascode bias
* Its sink has a mirror of its own. Taken from vbcm, it closed a loop through the replica's
* pmos cascode that had a second, dead operating point with vbcm at ground.
xpcas_source pcas_ref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xpcas_mirror pcas_ref pcas_ref vss vss sky130_fd_pr__nfet_01v8 w=5.45 l=2 nf=1 ad=1.581 as=1.581 pd=11.48 ps=11.48 ; sink density
xpcas_sink bias_pcas pcas_ref vss vss sky130_fd_pr__nfet_01v8 w=5.45 l=2 nf=1 ad=1.581 as=1.581 pd=11.48 ps=11.48 ; 5 uA, copy of the mirror diode
xpcas_diode bias_pcas bias_pcas pcas_mid vdd sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 nf=3 ad=7.424 as=7.424 pd=52.36 ps=52.36 ; current density of the pmos cascode
xpcas_ceiling pcas_mid bias_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; triode ceiling, keeps the pmos sources 0.16 to 0.25 V below vdd

* wire estimates
cwire1 tail vss 5f
cwire2 fold_p vss 5f
cwire3 fold_n vss 5f
cwire4 source_p vss 3f
cwire5 source_n vss 3f
cwire6 outp vss 3f
cwire7 outn vss 3f
cwire8 bias_ncas vss 3f
cwire9 bias_pcas vss 3f
cwire10 vbcm vss 3f
cwire11 ibias vss 3f
cwire12 replica_top vss 2f
cwire13 pcas_ref vss 2f

.ends ota2
