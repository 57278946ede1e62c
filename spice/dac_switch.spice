* DAC unit bottom-plate switches with their gating

.subckt dac_switch vdd vss plate vrefp vrefn vcm select phi1 phi2

* phase and select inverses
* phi1b drives the 24 um reset pfet, about 0.1 pF, and turns it off within 0.5 ns.
* The other gates are near minimum size and each drives one switch gate.
xphi1_p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi1_n phi1b phi1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_p selectb select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_n selectb select vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* high side: gate low when select and phi2
xhi_pa gate_high select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_pb gate_high phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_na gate_high select hi_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_nb hi_mid phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low side: gate high when not select and phi2
xlo_pa low_nand selectb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_pb low_nand phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_na low_nand selectb lo_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_nb lo_mid phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_ip gate_low low_nand vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_in gate_low low_nand vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference switches
* 1.4 V at the source leaves about 0.3 V of overdrive at ss_cold, so the pfet is
* wide. It reads 0.49 kohm there, and the nfet 0.35 kohm at 0.4 V.
xref_p plate gate_high vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xref_n plate gate_low vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* reset to vcm on phi1
* Sized as the tgate cell, 0.77 kohm at most over 0.5 to 1.3 V at ss_cold.
xcm_n plate phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcm_p plate phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* wire estimates
cw_plate plate vss 3f
cw_gh gate_high vss 1f
cw_gl gate_low vss 1f
cw_phi1b phi1b vss 2f
.ends dac_switch
