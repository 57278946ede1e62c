* LVT transmission gate, on while clk is high

.subckt tgate a b clk clkb vdd vss
* Near 0.9 V both devices are weak at ss_cold, and the pfet sets the peak there,
* so the pfet carries most of the width.
* nfet: the low end, 0.1 kohm at 0.3 V and ss_cold
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pfet at its minimum length: peak 0.77 kohm near 0.9 V at ss_cold
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends tgate
