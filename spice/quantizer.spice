* 3-bit flash quantizer, seven comparators on one ladder

.subckt quantizer vdd vss inp inn vrefp vrefn clk lp t0 t1 t2 t3 t4 t5 t6

xladder vrefp vrefn vss tap4 tap5 tap6 tap7 tap8 tap9 tap10 ladder

* phase inverse
xclk_bar_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 28 switch gates and 7 gate inputs
xclk_bar_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparators, threshold m LSB on t(m+3)
xcomp0 vdd vss inp inn tap4 tap10 vrefn clk clk_bar lp t0 comparator
xcomp1 vdd vss inp inn tap5 tap9 vrefn clk clk_bar lp t1 comparator
xcomp2 vdd vss inp inn tap6 tap8 vrefn clk clk_bar lp t2 comparator
xcomp3 vdd vss inp inn tap7 tap7 vrefn clk clk_bar lp t3 comparator
xcomp4 vdd vss inp inn tap8 tap6 vrefn clk clk_bar lp t4 comparator
xcomp5 vdd vss inp inn tap9 tap5 vrefn clk clk_bar lp t5 comparator
xcomp6 vdd vss inp inn tap10 tap4 vrefn clk clk_bar lp t6 comparator

* wire estimates
* inputs and clocks run past all seven comparators
cwinp inp vss 10f
cwinn inn vss 10f
cwclk clk vss 10f
cwclk_bar clk_bar vss 10f
cwtap4 tap4 vss 3f
cwtap5 tap5 vss 3f
cwtap6 tap6 vss 3f
cwtap7 tap7 vss 3f
cwtap8 tap8 vss 3f
cwtap9 tap9 vss 3f
cwtap10 tap10 vss 3f
.ends quantizer
