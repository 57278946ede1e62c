* NMOS switch for the 0.4 V top plates

.subckt nswitch a b clk vss
* under 0.4 kohm from 0.3 to 0.5 V at ss_cold, little charge to inject at the top plate
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends nswitch
