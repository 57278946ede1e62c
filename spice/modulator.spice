* loris-delta modulator

.subckt modulator vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e sel0 sel1 sel2 sel3 sel4 sel5 sel6 t0 t1 t2 t3 t4 t5 t6

* bias
xbias vdd vss ibias1 ibias2 bias

* loop
xint1 vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e s0 s1 s2 s3 s4 s5 s6 v1p v1n ibias1 integrator1
xint2 vdd vss v1p v1n vrefp vrefn vcm phi1 phi1e phi2 phi2e s0 s1 s2 s3 s4 s5 s6 v2p v2n ibias2 integrator2
xquant vdd vss v2p v2n vrefp vrefn phi1 phi2 t0 t1 t2 t3 t4 t5 t6 quantizer

* select buffers, each drives 28 DAC switches and an inverter
xsel0_ap sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel0_an sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0_bp s0 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel0_bn s0 sel0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel1_ap sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1_an sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1_bp s1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel1_bn s1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel2_ap sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2_an sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2_bp s2 sel2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel2_bn s2 sel2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel3_ap sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3_an sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3_bp s3 sel3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel3_bn s3 sel3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel4_ap sel4b sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4_an sel4b sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4_bp s4 sel4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel4_bn s4 sel4b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel5_ap sel5b sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5_an sel5b sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel5_bp s5 sel5b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel5_bn s5 sel5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel6_ap sel6b sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6_an sel6b sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel6_bp s6 sel6b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsel6_bn s6 sel6b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_s0 s0 vss 30f
cw_s1 s1 vss 30f
cw_s2 s2 vss 30f
cw_s3 s3 vss 30f
cw_s4 s4 vss 30f
cw_s5 s5 vss 30f
cw_s6 s6 vss 30f
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 30f
cw_v2n v2n vss 30f
.ends modulator
