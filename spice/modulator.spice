* loris-delta modulator

.subckt modulator vdd vss vinp vinn vrefp vrefn vcm lp phi1 phi1e phi2 phi2e sel0 sel1 sel2 sel3 sel4 sel5 sel6 t0 t1 t2 t3 t4 t5 t6

* bias
xbias vdd vss lp ibias1 ibias2 bias

* loop
xint1 vdd vss vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ v1p v1n ibias1 integrator1
xint2 vdd vss v1p v1n vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ v2p v2n ibias2 integrator2
xquant vdd vss v2p v2n vrefp vrefn phi1 lp t0 t1 t2 t3 t4 t5 t6 quantizer

* DAC gating, one gate pair a unit of both integrators
xdrive vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 phi2
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ dac_drive

* wire estimates
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 30f
cw_v2n v2n vss 30f
.ends modulator

* Select buffers and reference-switch gating for the DAC units of both integrators

.subckt dac_drive vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 phi2
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6

* phase inverse for the NOR inputs
xphi2_p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 14 NOR inputs, about 0.2 pF
xphi2_n phi2b phi2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* select inverses and buffers
* The negative side takes the first inverter's output, the positive side the second's.
xsel0_ap selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one gate cell and the buffer
xsel0_an selb0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel0_bp select0 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one gate cell
xsel0_bn select0 selb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1_ap selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1_an selb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel1_bp select1 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel1_bn select1 selb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2_ap selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2_an selb2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel2_bp select2 selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel2_bn select2 selb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3_ap selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3_an selb3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel3_bp select3 selb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel3_bn select3 selb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4_ap selb4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4_an selb4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel4_bp select4 selb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel4_bn select4 selb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel5_ap selb5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5_an selb5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel5_bp select5 selb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5_bn select5 selb5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel6_ap selb6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6_an selb6 sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsel6_bp select6 selb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6_bn select6 selb6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gating, a cell a select and side
xgate_p0 vdd vss select0 phi2 phi2b gate_high_p0 gate_low_p0 dac_gate
xgate_n0 vdd vss selb0 phi2 phi2b gate_high_n0 gate_low_n0 dac_gate
xgate_p1 vdd vss select1 phi2 phi2b gate_high_p1 gate_low_p1 dac_gate
xgate_n1 vdd vss selb1 phi2 phi2b gate_high_n1 gate_low_n1 dac_gate
xgate_p2 vdd vss select2 phi2 phi2b gate_high_p2 gate_low_p2 dac_gate
xgate_n2 vdd vss selb2 phi2 phi2b gate_high_n2 gate_low_n2 dac_gate
xgate_p3 vdd vss select3 phi2 phi2b gate_high_p3 gate_low_p3 dac_gate
xgate_n3 vdd vss selb3 phi2 phi2b gate_high_n3 gate_low_n3 dac_gate
xgate_p4 vdd vss select4 phi2 phi2b gate_high_p4 gate_low_p4 dac_gate
xgate_n4 vdd vss selb4 phi2 phi2b gate_high_n4 gate_low_n4 dac_gate
xgate_p5 vdd vss select5 phi2 phi2b gate_high_p5 gate_low_p5 dac_gate
xgate_n5 vdd vss selb5 phi2 phi2b gate_high_n5 gate_low_n5 dac_gate
xgate_p6 vdd vss select6 phi2 phi2b gate_high_p6 gate_low_p6 dac_gate
xgate_n6 vdd vss selb6 phi2 phi2b gate_high_n6 gate_low_n6 dac_gate

* wire estimates
* Each gate net runs from its cell to a unit in each of the two arrays.
cw_gate_high_p0 gate_high_p0 vss 20f
cw_gate_low_p0 gate_low_p0 vss 20f
cw_gate_high_n0 gate_high_n0 vss 20f
cw_gate_low_n0 gate_low_n0 vss 20f
cw_gate_high_p1 gate_high_p1 vss 20f
cw_gate_low_p1 gate_low_p1 vss 20f
cw_gate_high_n1 gate_high_n1 vss 20f
cw_gate_low_n1 gate_low_n1 vss 20f
cw_gate_high_p2 gate_high_p2 vss 20f
cw_gate_low_p2 gate_low_p2 vss 20f
cw_gate_high_n2 gate_high_n2 vss 20f
cw_gate_low_n2 gate_low_n2 vss 20f
cw_gate_high_p3 gate_high_p3 vss 20f
cw_gate_low_p3 gate_low_p3 vss 20f
cw_gate_high_n3 gate_high_n3 vss 20f
cw_gate_low_n3 gate_low_n3 vss 20f
cw_gate_high_p4 gate_high_p4 vss 20f
cw_gate_low_p4 gate_low_p4 vss 20f
cw_gate_high_n4 gate_high_n4 vss 20f
cw_gate_low_n4 gate_low_n4 vss 20f
cw_gate_high_p5 gate_high_p5 vss 20f
cw_gate_low_p5 gate_low_p5 vss 20f
cw_gate_high_n5 gate_high_n5 vss 20f
cw_gate_low_n5 gate_low_n5 vss 20f
cw_gate_high_p6 gate_high_p6 vss 20f
cw_gate_low_p6 gate_low_p6 vss 20f
cw_gate_high_n6 gate_high_n6 vss 20f
cw_gate_low_n6 gate_low_n6 vss 20f
cw_phi2b phi2b vss 20f
cw_select0 select0 vss 5f
cw_select1 select1 vss 5f
cw_select2 select2 vss 5f
cw_select3 select3 vss 5f
cw_select4 select4 vss 5f
cw_select5 select5 vss 5f
cw_select6 select6 vss 5f
cw_selb0 selb0 vss 5f
cw_selb1 selb1 vss 5f
cw_selb2 selb2 vss 5f
cw_selb3 selb3 vss 5f
cw_selb4 selb4 vss 5f
cw_selb5 selb5 vss 5f
cw_selb6 selb6 vss 5f
.ends dac_drive
