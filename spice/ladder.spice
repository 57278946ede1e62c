* Reference ladder, 14 equal res_high_po segments

.subckt ladder vrefp vrefn vss tap4 tap5 tap6 tap7 tap8 tap9 tap10

* segments
* about 8.8 kOhm each at tt, so the ladder stays above 100 kOhm (under 10 uA) at ff_cold
xr1 vrefn tap1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr14 tap13 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=38

* tap decoupling
* 2 pF each, so the comparators' kickback moves a tap by well under 1 mV
xc4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc8 tap8 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc9 tap9 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc10 tap10 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends ladder
