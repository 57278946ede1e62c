* bias: constant-gm reference with start-up, two 10 uA sinks, 2.5 uA with lp high

.subckt bias vdd vss lp ibias1 ibias2

* core
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long for output matching
xmn2a pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of xmn1
xmn2b pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of xmn1
xmn2c pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of xmn1
xmn2d pbias nbias nres vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 units of xmn1
xr1 nres nlow vss sky130_fd_pr__res_high_po w=0.69 l=24.8 $ about 12 kohm, sets 10 uA at tt
xr2 nlow vss vss sky130_fd_pr__res_high_po w=0.69 l=37.5 $ in series with lp high, a quarter of the current
xshort nlow lp_bar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ shorts xr2 with lp low, tens of ohms at 0.1 V
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 keeps vsg near 0.9 V at ss_cold
xmp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmp1

* speed
xlp_bar_p lp_bar lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp_bar_n lp_bar lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
xmn3 ibias1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xmn1
xmn4 ibias2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xmn1

* start-up
* Keep xms1 at w=0.6. At w=0.42 and l=20 it lands in a pfet_01v8 model bin whose ss parameters abort the simulation at 85 C.
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ weak pull-up, about 0.5 uA
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xms1 once nbias is up
xms3 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up device, off with kick low

* wire estimates
cw1 nbias vss 5f
cw2 pbias vss 5f
cw3 nres vss 2f
cw4 kick vss 2f
cw5 nlow vss 2f

.ends bias
