* LVT transmission gate, on while clk is high

.subckt tgate a b clk clkb vdd vss
* 330 ohm at ss_cold, 1.71 V, across 0.5 to 1.3 V
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
.ends tgate
