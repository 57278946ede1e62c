* OTA2: folded cascode for the second integrator

.subckt ota2 vdd vss inp inn outp outn cmfb vbcm ibias

* reference diode at the ibias pin
xreference ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 ; 10 uA at gm/Id near 12, keeps the ibias pin above 0.4 V at ss_cold

* current sources
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=168 l=2 nf=12 ad=24.36 as=28.42 pd=171.48 ps=200.06 ; 30 uA, 3x the reference
xsource_p source_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32 ; 15 uA per output branch, half the tail
xsource_n source_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=2 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.32

* input pair, body tied to its own source
xinput_p fold_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 ; gm/Id about 12 at 15 uA; l=1 for output resistance
xinput_n fold_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* folding sinks, gates driven by the common-mode loop
xsink_p fold_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=32.5 l=2 nf=2 ad=4.712 as=9.425 pd=33.08 ps=66.16 ; 30 uA at the same density as in ota1
xsink_n fold_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=32.5 l=2 nf=2 ad=4.712 as=9.425 pd=33.08 ps=66.16

* output cascodes
xcascode_np outp bias_ncas fold_p vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 ; 15 uA at gm/Id 14
xcascode_nn outn bias_ncas fold_n vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xcascode_pp outp bias_pcas source_p vdd sky130_fd_pr__pfet_01v8 w=38 l=0.5 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74 ; 15 uA at gm/Id 14
xcascode_pn outn bias_pcas source_n vdd sky130_fd_pr__pfet_01v8 w=38 l=0.5 nf=4 ad=5.51 as=8.265 pd=39.16 ps=58.74

* replica of one folding branch, its gate is the cmfb level
xreplica_source vbcm ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA, 1/6 of a sink
xreplica_cascode vbcm bias_ncas replica_fold vss sky130_fd_pr__nfet_01v8 w=2.55 l=1 nf=1 ad=0.739 as=0.739 pd=5.68 ps=5.68 ; current density of the output cascode
xreplica_sink replica_fold vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; current density of a folding sink

* nmos cascode bias
xncas_source bias_ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 ; 5 uA
xncas_diode bias_ncas bias_ncas ncas_mid vss sky130_fd_pr__nfet_01v8 w=2.55 l=1 nf=1 ad=0.739 as=0.739 pd=5.68 ps=5.68 ; current density of the output cascode
xncas_floor ncas_mid bias_ncas vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; triode floor, sets the folding nodes near 0.3 V

* pmos cascode bias
xpcas_sink bias_pcas vbcm vss vss sky130_fd_pr__nfet_01v8 w=5.45 l=2 nf=1 ad=1.581 as=1.581 pd=11.48 ps=11.48 ; 5 uA at sink density
xpcas_diode bias_pcas bias_pcas pcas_mid vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.5 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 ; current density of the pmos cascode
xpcas_ceiling pcas_mid bias_pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; triode ceiling, keeps the pmos sources 0.3 V below vdd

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

.ends ota2
