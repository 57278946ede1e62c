* DAC unit bottom-plate switches

.subckt dac_switch vdd vss plate vrefp vrefn vcm gate_high gate_low phi1 phi1b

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
.ends dac_switch
