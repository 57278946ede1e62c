loris-delta first integrator settling after a full-scale DAC step

.include ../spice/integrator1.spice
.include ota_sampler2.spi
.include ../spice/modulator.spice

* speed and phases under the names of benches/sources.spi
* The phases keep their gaps in ns at both speeds: phi1 falls 8 ns before half the period,
* phi1e 3 ns before phi1, phi2 rises at half the period and falls 8 ns before its end, phi2e
* 3 ns before phi2. With lp high the clock is 640 kHz and the bias a quarter.
.param lp=0 edge=1.25n cmfb_start=0.65
.param period={390.625n*(1 + 3*lp)}
.param phi1_fall={period/2 - 8n} phi1e_fall={period/2 - 11n}
.param phi2_rise={period/2} phi2_fall={period - 8n} phi2e_fall={period - 11n}
* phi2 of the step cycle stays high for long, which is the phase and more at both speeds
.param long={1u*(1 + 3*lp)}
.csparam step_start={4*period + phi2_rise}
.csparam step_end={4*period + phi2_rise + long - 5n}
.csparam stop={4*period + phi2_rise + long}
.csparam half={vdd/2}
.csparam tperiod={period}

* own sources
* The deck writes its supply, references and clocks out rather than taking the shared
* include, because phi2 of the step cycle stays high to the end of the run.

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_src vrefp_src 0 1.4
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_src vrefn_src 0 0.4
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_src vcm_src 0 0.9
rcm vcm_src vcm 10
ccm vcm 0 1n

* speed, a static pin
vlp lp_src 0 {lp*vdd}
rlp lp_src lp 50

* input at zero
vinp_src vinp_src 0 0.9
rinp vinp_src vinp 500
vinn_src vinn_src 0 0.9
rinn vinn_src vinn 500

* clocks
* Four warm-up cycles run at the normal timing, then phi2 of the step cycle stays high until
* the end, so its last nanoseconds give the final value.
vphi1 phi1_src 0 pwl(0 0 {edge} {vdd} {phi1_fall} {vdd} {phi1_fall + edge} 0
+ {period} 0 {period + edge} {vdd} {period + phi1_fall} {vdd}
+ {period + phi1_fall + edge} 0 {2*period} 0 {2*period + edge} {vdd}
+ {2*period + phi1_fall} {vdd} {2*period + phi1_fall + edge} 0 {3*period} 0
+ {3*period + edge} {vdd} {3*period + phi1_fall} {vdd} {3*period + phi1_fall + edge} 0
+ {4*period} 0 {4*period + edge} {vdd} {4*period + phi1_fall} {vdd}
+ {4*period + phi1_fall + edge} 0)
rphi1 phi1_src phi1 50
vphi1e phi1e_src 0 pwl(0 0 {edge} {vdd} {phi1e_fall} {vdd} {phi1e_fall + edge} 0
+ {period} 0 {period + edge} {vdd} {period + phi1e_fall} {vdd}
+ {period + phi1e_fall + edge} 0 {2*period} 0 {2*period + edge} {vdd}
+ {2*period + phi1e_fall} {vdd} {2*period + phi1e_fall + edge} 0 {3*period} 0
+ {3*period + edge} {vdd} {3*period + phi1e_fall} {vdd} {3*period + phi1e_fall + edge} 0
+ {4*period} 0 {4*period + edge} {vdd} {4*period + phi1e_fall} {vdd}
+ {4*period + phi1e_fall + edge} 0)
rphi1e phi1e_src phi1e 50
vphi2 phi2_src 0 pwl(0 0 {phi2_rise} 0 {phi2_rise + edge} {vdd} {phi2_fall} {vdd} {phi2_fall + edge} 0
+ {period + phi2_rise} 0 {period + phi2_rise + edge} {vdd} {period + phi2_fall} {vdd}
+ {period + phi2_fall + edge} 0 {2*period + phi2_rise} 0 {2*period + phi2_rise + edge} {vdd}
+ {2*period + phi2_fall} {vdd} {2*period + phi2_fall + edge} 0 {3*period + phi2_rise} 0
+ {3*period + phi2_rise + edge} {vdd} {3*period + phi2_fall} {vdd} {3*period + phi2_fall + edge} 0
+ {4*period + phi2_rise} 0 {4*period + phi2_rise + edge} {vdd})
rphi2 phi2_src phi2 50
vphi2e phi2e_src 0 pwl(0 0 {phi2_rise} 0 {phi2_rise + edge} {vdd} {phi2e_fall} {vdd} {phi2e_fall + edge} 0
+ {period + phi2_rise} 0 {period + phi2_rise + edge} {vdd} {period + phi2e_fall} {vdd}
+ {period + phi2e_fall + edge} 0 {2*period + phi2_rise} 0 {2*period + phi2_rise + edge} {vdd}
+ {2*period + phi2e_fall} {vdd} {2*period + phi2e_fall + edge} 0 {3*period + phi2_rise} 0
+ {3*period + phi2_rise + edge} {vdd} {3*period + phi2e_fall} {vdd} {3*period + phi2e_fall + edge} 0
+ {4*period + phi2_rise} 0 {4*period + phi2_rise + edge} {vdd})
rphi2e phi2e_src phi2e 50

* DAC selects
* Three and four units alternate through the warm-up, so v1 stays within 36 mV of zero, and
* all seven are high for the step. They change 3.6875 ns after phi1e falls (188 ns into the
* cycle at the 20 kHz speed).
.param sel_change={phi1e_fall + 3.6875n}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3_src 0 pwl(0 0 {period + sel_change} 0 {period + sel_change + edge} {vdd} {2*period + sel_change} {vdd}
+ {2*period + sel_change + edge} 0 {3*period + sel_change} 0 {3*period + sel_change + edge} {vdd})
rsel3 sel3_src sel3 50
vsel4 sel4_src 0 pwl(0 0 {4*period + sel_change} 0 {4*period + sel_change + edge} {vdd})
rsel4 sel4_src sel4 50
vsel5 sel5_src 0 pwl(0 0 {4*period + sel_change} 0 {4*period + sel_change + edge} {vdd})
rsel5 sel5_src sel5 50
vsel6 sel6_src 0 pwl(0 0 {4*period + sel_change} 0 {4*period + sel_change + edge} {vdd})
rsel6 sel6_src sel6 50

xbias vdd 0 lp ibias1 ibias2 bias
xint1 vdd 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ v1p v1n ibias1 integrator1
xnext vdd 0 v1p v1n vcm vrefn phi1 phi1e phi2 sampler2

* DAC gating, loaded by the second integrator's units
xdrive vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 phi2
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ dac_drive

* the second integrator's units on the same gates, 50 fF each
xunit2_p0 vdd 0 plate2_p0 vrefp vrefn vcm gate_high_p0 gate_low_p0 phi1 phi1b2 dac_switch
xunit2_p1 vdd 0 plate2_p1 vrefp vrefn vcm gate_high_p1 gate_low_p1 phi1 phi1b2 dac_switch
xunit2_p2 vdd 0 plate2_p2 vrefp vrefn vcm gate_high_p2 gate_low_p2 phi1 phi1b2 dac_switch
xunit2_p3 vdd 0 plate2_p3 vrefp vrefn vcm gate_high_p3 gate_low_p3 phi1 phi1b2 dac_switch
xunit2_p4 vdd 0 plate2_p4 vrefp vrefn vcm gate_high_p4 gate_low_p4 phi1 phi1b2 dac_switch
xunit2_p5 vdd 0 plate2_p5 vrefp vrefn vcm gate_high_p5 gate_low_p5 phi1 phi1b2 dac_switch
xunit2_p6 vdd 0 plate2_p6 vrefp vrefn vcm gate_high_p6 gate_low_p6 phi1 phi1b2 dac_switch
xunit2_n0 vdd 0 plate2_n0 vrefp vrefn vcm gate_high_n0 gate_low_n0 phi1 phi1b2 dac_switch
xunit2_n1 vdd 0 plate2_n1 vrefp vrefn vcm gate_high_n1 gate_low_n1 phi1 phi1b2 dac_switch
xunit2_n2 vdd 0 plate2_n2 vrefp vrefn vcm gate_high_n2 gate_low_n2 phi1 phi1b2 dac_switch
xunit2_n3 vdd 0 plate2_n3 vrefp vrefn vcm gate_high_n3 gate_low_n3 phi1 phi1b2 dac_switch
xunit2_n4 vdd 0 plate2_n4 vrefp vrefn vcm gate_high_n4 gate_low_n4 phi1 phi1b2 dac_switch
xunit2_n5 vdd 0 plate2_n5 vrefp vrefn vcm gate_high_n5 gate_low_n5 phi1 phi1b2 dac_switch
xunit2_n6 vdd 0 plate2_n6 vrefp vrefn vcm gate_high_n6 gate_low_n6 phi1 phi1b2 dac_switch
xcu2_p0 vrefn plate2_p0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p1 vrefn plate2_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p2 vrefn plate2_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p3 vrefn plate2_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p4 vrefn plate2_p4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p5 vrefn plate2_p5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_p6 vrefn plate2_p6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n0 vrefn plate2_n0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n1 vrefn plate2_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n2 vrefn plate2_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n3 vrefn plate2_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n4 vrefn plate2_n4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n5 vrefn plate2_n5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcu2_n6 vrefn plate2_n6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* phase inverse for the load units
xphi1b2_p phi1b2 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xphi1b2_n phi1b2 phi1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second integrator's bias input
xload2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* starting charge
* The summing nodes and the CMFB node keep whatever charge they start with, so the transient
* starts from the steady state: outputs at vcm, summing nodes at vrefn and the CMFB node at
* the replica level that the control block reads from a first operating point.
.ic v(v1p)=0.9 v(v1n)=0.9 v(xint1.sump)=0.4 v(xint1.sumn)=0.4 v(xint1.cmfb)={cmfb_start}
+ v(xint1.xframe.xcmfb.charge_p)={cmfb_start} v(xint1.xframe.xcmfb.charge_n)={cmfb_start}
+ v(xint1.xframe.xcmfb.level_p)=0.9 v(xint1.xframe.xcmfb.level_n)=0.9

.control
set num_threads=1
op
let level = v(xint1.vbcm)
alterparam cmfb_start = $&level
reset

save v(v1p) v(v1n) v(phi2) v(gate_high_p4) v(gate_low_n4) v(vrefp) v(vrefn)

* step, then the last exit from 0.1% of it around the final value
tran 0.5n $&stop
let vod = v(v1p) - v(v1n)
meas tran initial find vod at=$&step_start
meas tran final find vod at=$&step_end
let step = final - initial
let band = 0.001*abs(step)
let window = (time ge $&step_start) * (time le $&step_end)
let outside = window * (abs(vod - final) gt band)
let last_exit = vecmax(outside*time)
let settle_ns = 1e9*(last_exit - $&step_start)
let step_mv = 1000*step

* kick, slew and closing time constant, for the model
* The DAC plates switch faster than OTA1 answers, so v1 first jumps through Ci1 the wrong way
* (by about 1.3 steps), then slews back and settles. The slew is read after the jump's peak.
* The jump peaks about 1.75 ns after the DAC gates switch at both speeds, so its window stays
* 5 ns long.
let early = (time ge $&step_start) * (time le $&step_start + 5n)
let away = -(vod - initial)*step/abs(step)
let kick_ratio = vecmax(away*early)/abs(step)
let kick_time = vecmax(early*(away ge vecmax(away*early))*time)
let after_kick = window * (time ge kick_time + 1n)
let slew_v_per_us = 1e-6*vecmax(abs(deriv(vod))*after_kick)
let band_coarse = 0.01*abs(step)
let outside_coarse = window * (abs(vod - final) gt band_coarse)
let tau_ns = 1e9*(last_exit - vecmax(outside_coarse*time))/ln(10)

* references at the pins over the warm-up
let vref_diff = v(vrefp) - v(vrefn)
meas tran vref_pins avg vref_diff from=$&tperiod to=$&step_start
let vref_pins_mv = 1000*vref_pins

* gate edges of a unit switched at the step
meas tran phi2_rise when v(phi2)=$&half rise=1 from=$&step_start
meas tran high_fall when v(gate_high_p4)=$&half fall=1 from=$&step_start
meas tran low_rise when v(gate_low_n4)=$&half rise=1 from=$&step_start
let high_ps = 1e12*(high_fall - phi2_rise)
let low_ps = 1e12*(low_rise - phi2_rise)
echo "gate delays from phi2: vrefp switch $&high_ps ps, vrefn switch $&low_ps ps"
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
echo "kick_ratio = $&kick_ratio"
echo "tau_ns = $&tau_ns"
echo "slew_v_per_us = $&slew_v_per_us"
echo "vref_pins_mv = $&vref_pins_mv"
.endc

.end
