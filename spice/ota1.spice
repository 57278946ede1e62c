* OTA1: folded cascode for the first integrator

.subckt ota1 vdd vss inp inn outp outn cmfb vbcm ibias

* reference diode at the ibias pin
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; 10 uA at gm/Id near 12, keeps the ibias pin above 0.4 V at ss_cold

* current sources
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=616 l=2 nf=44 ad=89.32 as=93.38 pd=628.76 ps=657.34 ; 110 uA, 11x the reference, sets slew and input gm
xsource_p source_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=308 l=2 nf=22 ad=44.66 as=48.72 pd=314.38 ps=342.96 ; 55 uA per output branch, equal to half the tail so slewing is symmetric
xsource_n source_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=308 l=2 nf=22 ad=44.66 as=48.72 pd=314.38 ps=342.96

* input pair, body tied to its own source
xinput_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 ; gm/Id about 11 at 55 uA; l=1 for output resistance
xinput_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* folding sinks, gates driven by the common-mode loop
xsink_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=150 l=2.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 ; 110 uA near weak inversion so 0.3 V of vds is enough; l=2 for gain
xsink_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=150 l=2.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48

* output cascodes
xcascode_np outp bias_ncas fold_p vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 55 uA at gm/Id 14, l=1 for intrinsic gain
xcascode_nn outn bias_ncas fold_n vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xcascode_pp outp bias_pcas source_p vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9 ; 55 uA at gm/Id 14, short to keep the source node pole high
xcascode_pn outn bias_pcas source_n vdd sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9

* replica of one folding branch, its gate is the cmfb level
xreplica_source vbcm ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA, 1/22 of a sink
xreplica_cascode vbcm bias_ncas replica_fold vss sky130_fd_pr__nfet_01v8 w=2.55 l=1 nf=1 ad=0.739 as=0.739 pd=5.68 ps=5.68 ; current density of the output cascode
xreplica_sink replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; current density of a folding sink

* nmos cascode bias
xncas_source bias_ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xncas_diode bias_ncas bias_ncas ncas_mid vss sky130_fd_pr__nfet_01v8 w=2.55 l=1 nf=1 ad=0.739 as=0.739 pd=5.68 ps=5.68 ; current density of the output cascode
xncas_floor ncas_mid bias_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; triode floor, sets the folding nodes near 0.3 V

* pmos cascode bias
xpcas_sink bias_pcas vbcm vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2.5 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 5 uA at sink density
xpcas_diode bias_pcas bias_pcas pcas_mid vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.5 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; current density of the pmos cascode
xpcas_ceiling pcas_mid bias_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; triode ceiling, keeps the pmos sources 0.3 V below vdd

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

.ends ota1
