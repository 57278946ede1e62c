* First integrator

.subckt integrator1_frame vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ outp outn sump sumn cmfb vbcm

* phase inverses
xphi1_p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; about 1.3 pF of transmission-gate pfets, under 1 ns
xphi1_n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xphi2_p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; six transmission gates and the CMFB switches
xphi2_n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input bottom plates
xsample_p vinp csbp phi1 phi1b vdd vss tgate
xsample_n vinn csbn phi1 phi1b vdd vss tgate
xrelease_p csbp vcm phi2 phi2b vdd vss tgate
xrelease_n csbn vcm phi2 phi2b vdd vss tgate

* top plates, reset to vrefn then onto the summing nodes
xreset_p topp vrefn phi1e vss nswitch
xreset_n topn vrefn phi1e vss nswitch
xshare_p topp sump phi2e vss nswitch
xshare_n topn sumn phi2e vss nswitch

* DAC units, gated by the modulator's dac_drive
xdac_p0 vdd vss dbp0 vrefp vrefn vcm gate_high_p0 gate_low_p0 phi1 phi1b dac_switch
xdac_n0 vdd vss dbn0 vrefp vrefn vcm gate_high_n0 gate_low_n0 phi1 phi1b dac_switch
xdac_p1 vdd vss dbp1 vrefp vrefn vcm gate_high_p1 gate_low_p1 phi1 phi1b dac_switch
xdac_n1 vdd vss dbn1 vrefp vrefn vcm gate_high_n1 gate_low_n1 phi1 phi1b dac_switch
xdac_p2 vdd vss dbp2 vrefp vrefn vcm gate_high_p2 gate_low_p2 phi1 phi1b dac_switch
xdac_n2 vdd vss dbn2 vrefp vrefn vcm gate_high_n2 gate_low_n2 phi1 phi1b dac_switch
xdac_p3 vdd vss dbp3 vrefp vrefn vcm gate_high_p3 gate_low_p3 phi1 phi1b dac_switch
xdac_n3 vdd vss dbn3 vrefp vrefn vcm gate_high_n3 gate_low_n3 phi1 phi1b dac_switch
xdac_p4 vdd vss dbp4 vrefp vrefn vcm gate_high_p4 gate_low_p4 phi1 phi1b dac_switch
xdac_n4 vdd vss dbn4 vrefp vrefn vcm gate_high_n4 gate_low_n4 phi1 phi1b dac_switch
xdac_p5 vdd vss dbp5 vrefp vrefn vcm gate_high_p5 gate_low_p5 phi1 phi1b dac_switch
xdac_n5 vdd vss dbn5 vrefp vrefn vcm gate_high_n5 gate_low_n5 phi1 phi1b dac_switch
xdac_p6 vdd vss dbp6 vrefp vrefn vcm gate_high_p6 gate_low_p6 phi1 phi1b dac_switch
xdac_n6 vdd vss dbn6 vrefp vrefn vcm gate_high_n6 gate_low_n6 phi1 phi1b dac_switch

* capacitors
xcaps topp topn csbp csbn dbp0 dbp1 dbp2 dbp3 dbp4 dbp5 dbp6 dbn0 dbn1 dbn2 dbn3 dbn4 dbn5 dbn6 sump sumn outp outn vss int1_caps

* common-mode loop
xcmfb vdd vss outp outn vcm vbcm cmfb phi1 phi1b phi2 phi2b cmfb

* wire estimates
cw_sump sump vss 15f
cw_sumn sumn vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_phi1b phi1b vss 20f
cw_phi2b phi2b vss 20f
.ends integrator1_frame

* The loop benches reach the amplifier's pins through the frame.
.subckt integrator1 vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ outp outn ibias
xframe vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ outp outn sump sumn cmfb vbcm integrator1_frame

* sump gathers the positive input's charge, so it drives the inverting input
xota vdd vss sumn sump outp outn cmfb vbcm ibias ota1
.ends integrator1
