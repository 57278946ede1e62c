* Second integrator capacitors, unit 50 fF

.subckt int2_caps topp topn csbp csbn dbp0 dbp1 dbp2 dbp3 dbp4 dbp5 dbp6 dbn0 dbn1 dbn2 dbn3 dbn4 dbn5 dbn6 sump sumn outp outn vss

* sampling, 14 units, side p
xcsp0 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp1 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp6 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp7 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp8 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp9 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp10 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp11 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp12 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp13 topp csbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* DAC units, side p
xdacp0 topp dbp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp1 topp dbp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp2 topp dbp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp3 topp dbp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp4 topp dbp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp5 topp dbp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacp6 topp dbp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating, 7 units, side p
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* sampling, 14 units, side n
xcsn0 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn6 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn7 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn8 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn9 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn10 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn11 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn12 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn13 topn csbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* DAC units, side n
xdacn0 topn dbn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn1 topn dbn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn2 topn dbn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn3 topn dbn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn4 topn dbn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn5 topn dbn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdacn6 topn dbn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* integrating, 7 units, side n
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wire estimates, bottom plates about 1 fF a unit to substrate
cw_topp topp vss 10f
cw_csbp csbp vss 14f
cw_dbp0 dbp0 vss 1f
cw_dbp1 dbp1 vss 1f
cw_dbp2 dbp2 vss 1f
cw_dbp3 dbp3 vss 1f
cw_dbp4 dbp4 vss 1f
cw_dbp5 dbp5 vss 1f
cw_dbp6 dbp6 vss 1f
cw_topn topn vss 10f
cw_csbn csbn vss 14f
cw_dbn0 dbn0 vss 1f
cw_dbn1 dbn1 vss 1f
cw_dbn2 dbn2 vss 1f
cw_dbn3 dbn3 vss 1f
cw_dbn4 dbn4 vss 1f
cw_dbn5 dbn5 vss 1f
cw_dbn6 dbn6 vss 1f
.ends int2_caps
