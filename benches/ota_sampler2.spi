* Input network of the second integrator, the load that the first integrator drives on phi1
* It copies the sampling switches and Cs2 (14 units of 50 fF a side) of integrator2, with the
* top plates held at vrefn as they are while phi1e is high.

.subckt sampler2 vdd vss inp inn vcm vrefn phi1 phi1e phi2

* phase inverses
xphi1_p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xphi1_n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi2_p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xphi2_n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom plates
xsample_p inp bottomp phi1 phi1b vdd vss tgate
xsample_n inn bottomn phi1 phi1b vdd vss tgate
xrelease_p bottomp vcm phi2 phi2b vdd vss tgate
xrelease_n bottomn vcm phi2 phi2b vdd vss tgate

* top plates
xreset_p topp vrefn phi1e vss nswitch
xreset_n topn vrefn phi1e vss nswitch

* sampling capacitors
xcs2p0 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p3 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p4 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p5 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p6 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p7 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p8 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p9 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p10 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p11 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p12 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p13 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n0 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n1 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n2 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n3 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n4 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n5 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n6 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n7 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n8 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n9 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n10 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n11 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n12 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n13 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wire estimates
cw_bottomp bottomp vss 14f
cw_bottomn bottomn vss 14f
cw_topp topp vss 10f
cw_topn topn vss 10f
cw_phi1b phi1b vss 20f
cw_phi2b phi2b vss 20f
.ends sampler2
