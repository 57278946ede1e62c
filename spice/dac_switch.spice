* DAC unit bottom-plate switches with their gating

.subckt dac_switch vdd vss plate vrefp vrefn vcm select phi1 phi1b phi2 phi2b

* The phase inverses come from the integrator, which makes them for its transmission gates
* anyway. A local copy in each of the 28 units, with a select inverter, made up a third of
* the modulator's devices and of its simulation time.

* high side: gate low when select and phi2
xhi_pa gate_high select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_pb gate_high phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_na gate_high select hi_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_nb hi_mid phi2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low side: gate high when not select and phi2, a NOR of select and phi2b
xlo_pa lo_mid select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, twice the width
xlo_pb gate_low phi2b lo_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_na gate_low select vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlo_nb gate_low phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
.ends dac_switch
