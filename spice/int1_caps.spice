* First integrator capacitors, unit 250 fF

.subckt int1_caps topp topn csbp csbn dbp0 dbp1 dbp2 dbp3 dbp4 dbp5 dbp6 dbn0 dbn1 dbn2 dbn3 dbn4 dbn5 dbn6 sump sumn outp outn vss

* sampling, 7 units, side p
xcsp0 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp1 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp4 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp5 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp6 topp csbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* DAC units, side p
xdacp0 topp dbp0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp1 topp dbp1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp2 topp dbp2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp3 topp dbp3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp4 topp dbp4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp5 topp dbp5 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacp6 topp dbp6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* integrating, 28 units, side p
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip12 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip13 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip14 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip15 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip16 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip17 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip18 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip19 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip20 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip21 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip22 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip23 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip24 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip25 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip26 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip27 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* sampling, 7 units, side n
xcsn0 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn1 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn4 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn5 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn6 topn csbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* DAC units, side n
xdacn0 topn dbn0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn1 topn dbn1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn2 topn dbn2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn3 topn dbn3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn4 topn dbn4 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn5 topn dbn5 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xdacn6 topn dbn6 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* integrating, 28 units, side n
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin17 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin18 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin19 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin20 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin21 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin22 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin23 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin24 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin25 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin26 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin27 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends int1_caps
