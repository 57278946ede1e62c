* Reference-switch gating of one DAC select and side, shared by both integrators

.subckt dac_gate vdd vss select phi2 phi2b gate_high gate_low

* high side: gate low when select and phi2
* Each gate drives the reference switches of both integrators and 20 fF of wire between
* them. Devices three times those of a one-unit gate keep its delay from phi2 near 0.15 ns.
xhi_pa gate_high select vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi_pb gate_high phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi_na gate_high select high_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhi_nb high_mid phi2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* low side: gate high when not select and phi2, a NOR of select and phi2b
xlo_pa low_mid select vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; series pair, twice the width
xlo_pb gate_low phi2b low_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlo_na gate_low select vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlo_nb gate_low phi2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates
cw_high_mid high_mid vss 1f
cw_low_mid low_mid vss 1f
.ends dac_gate
