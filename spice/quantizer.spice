* 3-bit flash quantizer, seven comparators on one ladder

.subckt quantizer vdd vss inp inn vrefp vrefn clk t0 t1 t2 t3 t4 t5 t6

xladder vrefp vrefn vss tap4 tap5 tap6 tap7 tap8 tap9 tap10 ladder

* comparators, threshold m LSB on t(m+3)
xcomp0 vdd vss inp inn tap4 tap10 clk t0 comparator
xcomp1 vdd vss inp inn tap5 tap9 clk t1 comparator
xcomp2 vdd vss inp inn tap6 tap8 clk t2 comparator
xcomp3 vdd vss inp inn tap7 tap7 clk t3 comparator
xcomp4 vdd vss inp inn tap8 tap6 clk t4 comparator
xcomp5 vdd vss inp inn tap9 tap5 clk t5 comparator
xcomp6 vdd vss inp inn tap10 tap4 clk t6 comparator

* wire estimates
* inputs and clock run past all seven comparators
cwinp inp vss 10f
cwinn inn vss 10f
cwclk clk vss 10f
cwtap4 tap4 vss 3f
cwtap5 tap5 vss 3f
cwtap6 tap6 vss 3f
cwtap7 tap7 vss 3f
cwtap8 tap8 vss 3f
cwtap9 tap9 vss 3f
cwtap10 tap10 vss 3f
.ends quantizer
