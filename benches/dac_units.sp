* dac_units: charge of each first-integrator DAC unit into a held summing node

.param period=390.625n edge=1.25n

* The default reltol leaves up to 0.013% of numerical spread between units,
* and 1e-5 brings it near 0.001%.
.options reltol=1e-5

.include sources.spi

* phase inverses of the DAC units
vphi1b phi1b_src 0 pulse({vdd} 0 0 {edge} {edge} {187.3n - edge} {period})
rphi1b phi1b_src phi1b 50
vphi2b phi2b_src 0 pulse({vdd} 0 195.3n {edge} {edge} {187.3n - edge} {period})
rphi2b phi2b_src phi2b 50

* held amplifier nodes
* Bench-only ideal sources stand for the OTA: its virtual ground at vrefn on the
* summing nodes, and its outputs held at vcm by the common-mode loop. Every
* unit's charge ends in vsum_p or vsum_n.
vsum_p sump 0 0.4
vsum_n sumn 0 0.4
vout_p outp 0 0.9
vout_n outn 0 0.9

* charge meters, 1 V per 10 pC
* Each meter capacitor takes a copy of its holding source's current, so its
* charge goes through the same integration steps as the array's. Summing the
* current in .meas instead reads up to 0.02% apart between units.
fmeter_p 0 charge_p vsum_p 1
cmeter_p charge_p 0 10p
fmeter_n 0 charge_n vsum_n 1
cmeter_n charge_n 0 10p
.ic v(charge_p)=0 v(charge_n)=0

* top-plate switches as in the first integrator
xreset_p topp vrefn phi1e 0 nswitch
xreset_n topn vrefn phi1e 0 nswitch
xshare_p topp sump phi2e 0 nswitch
xshare_n topn sumn phi2e 0 nswitch

* selects
* Cycles 0, 1 and 9 have every select low. Unit k alone is selected in cycle
* k + 2. Selects move 2 ns after phi1e falls, as from the logic.
.param t_select={186.3n}
vsel0 sel0_src 0 pulse(0 {vdd} {2*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel1 sel1_src 0 pulse(0 {vdd} {3*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel2 sel2_src 0 pulse(0 {vdd} {4*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel3 sel3_src 0 pulse(0 {vdd} {5*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel4 sel4_src 0 pulse(0 {vdd} {6*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel5 sel5_src 0 pulse(0 {vdd} {7*period + t_select} {edge} {edge} {period - edge} {20*period})
vsel6 sel6_src 0 pulse(0 {vdd} {8*period + t_select} {edge} {edge} {period - edge} {20*period})
rsel0 sel0_src sel0 50
rsel1 sel1_src sel1 50
rsel2 sel2_src sel2 50
rsel3 sel3_src sel3 50
rsel4 sel4_src sel4 50
rsel5 sel5_src sel5 50
rsel6 sel6_src sel6 50
vselb0 selb0_src 0 pulse({vdd} 0 {2*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb1 selb1_src 0 pulse({vdd} 0 {3*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb2 selb2_src 0 pulse({vdd} 0 {4*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb3 selb3_src 0 pulse({vdd} 0 {5*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb4 selb4_src 0 pulse({vdd} 0 {6*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb5 selb5_src 0 pulse({vdd} 0 {7*period + t_select} {edge} {edge} {period - edge} {20*period})
vselb6 selb6_src 0 pulse({vdd} 0 {8*period + t_select} {edge} {edge} {period - edge} {20*period})
rselb0 selb0_src selb0 50
rselb1 selb1_src selb1 50
rselb2 selb2_src selb2 50
rselb3 selb3_src selb3 50
rselb4 selb4_src selb4 50
rselb5 selb5_src selb5 50
rselb6 selb6_src selb6 50

* DAC unit gating and switches, the negative side on the inverted select
xgate_p0 vdd 0 sel0 phi2 phi2b gate_high_p0 gate_low_p0 dac_gate
xdac_p0 vdd 0 dbp0 vrefp vrefn vcm gate_high_p0 gate_low_p0 phi1 phi1b dac_switch
xgate_n0 vdd 0 selb0 phi2 phi2b gate_high_n0 gate_low_n0 dac_gate
xdac_n0 vdd 0 dbn0 vrefp vrefn vcm gate_high_n0 gate_low_n0 phi1 phi1b dac_switch
xgate_p1 vdd 0 sel1 phi2 phi2b gate_high_p1 gate_low_p1 dac_gate
xdac_p1 vdd 0 dbp1 vrefp vrefn vcm gate_high_p1 gate_low_p1 phi1 phi1b dac_switch
xgate_n1 vdd 0 selb1 phi2 phi2b gate_high_n1 gate_low_n1 dac_gate
xdac_n1 vdd 0 dbn1 vrefp vrefn vcm gate_high_n1 gate_low_n1 phi1 phi1b dac_switch
xgate_p2 vdd 0 sel2 phi2 phi2b gate_high_p2 gate_low_p2 dac_gate
xdac_p2 vdd 0 dbp2 vrefp vrefn vcm gate_high_p2 gate_low_p2 phi1 phi1b dac_switch
xgate_n2 vdd 0 selb2 phi2 phi2b gate_high_n2 gate_low_n2 dac_gate
xdac_n2 vdd 0 dbn2 vrefp vrefn vcm gate_high_n2 gate_low_n2 phi1 phi1b dac_switch
xgate_p3 vdd 0 sel3 phi2 phi2b gate_high_p3 gate_low_p3 dac_gate
xdac_p3 vdd 0 dbp3 vrefp vrefn vcm gate_high_p3 gate_low_p3 phi1 phi1b dac_switch
xgate_n3 vdd 0 selb3 phi2 phi2b gate_high_n3 gate_low_n3 dac_gate
xdac_n3 vdd 0 dbn3 vrefp vrefn vcm gate_high_n3 gate_low_n3 phi1 phi1b dac_switch
xgate_p4 vdd 0 sel4 phi2 phi2b gate_high_p4 gate_low_p4 dac_gate
xdac_p4 vdd 0 dbp4 vrefp vrefn vcm gate_high_p4 gate_low_p4 phi1 phi1b dac_switch
xgate_n4 vdd 0 selb4 phi2 phi2b gate_high_n4 gate_low_n4 dac_gate
xdac_n4 vdd 0 dbn4 vrefp vrefn vcm gate_high_n4 gate_low_n4 phi1 phi1b dac_switch
xgate_p5 vdd 0 sel5 phi2 phi2b gate_high_p5 gate_low_p5 dac_gate
xdac_p5 vdd 0 dbp5 vrefp vrefn vcm gate_high_p5 gate_low_p5 phi1 phi1b dac_switch
xgate_n5 vdd 0 selb5 phi2 phi2b gate_high_n5 gate_low_n5 dac_gate
xdac_n5 vdd 0 dbn5 vrefp vrefn vcm gate_high_n5 gate_low_n5 phi1 phi1b dac_switch
xgate_p6 vdd 0 sel6 phi2 phi2b gate_high_p6 gate_low_p6 dac_gate
xdac_p6 vdd 0 dbp6 vrefp vrefn vcm gate_high_p6 gate_low_p6 phi1 phi1b dac_switch
xgate_n6 vdd 0 selb6 phi2 phi2b gate_high_n6 gate_low_n6 dac_gate
xdac_n6 vdd 0 dbn6 vrefp vrefn vcm gate_high_n6 gate_low_n6 phi1 phi1b dac_switch

* capacitor array
* The sampling capacitors' bottom plates stay on vcm (input at zero), so they
* load the top plates and carry no charge.
xcaps topp topn vcm vcm dbp0 dbp1 dbp2 dbp3 dbp4 dbp5 dbp6 dbn0 dbn1 dbn2 dbn3 dbn4 dbn5 dbn6 sump sumn outp outn 0 int1_caps

.control
set num_threads=1
save v(charge_p) v(charge_n)
tran 0.5n 4.11u 0 2n
let period = 390.625n

* charge per cycle
* Each window runs from just before phi2 to the same point of the next cycle.
* The share switches are off there and the meters are flat, so each reading is
* the meter's mean over 4 ns.
let meter_p = v(charge_p)
let meter_n = v(charge_n)
let cycle_p = vector(10)
let cycle_n = vector(10)
let cycle = 1
while cycle lt 10
  let start = cycle*period + 190n
  let stop = start + period
  let at_start = (time gt start - 2n) & (time lt start + 2n)
  let at_stop = (time gt stop - 2n) & (time lt stop + 2n)
  let cycle_p[cycle] = 10p*(mean(meter_p*at_stop)/mean(at_stop) - mean(meter_p*at_start)/mean(at_start))
  let cycle_n[cycle] = 10p*(mean(meter_n*at_stop)/mean(at_stop) - mean(meter_n*at_start)/mean(at_start))
  let cycle = cycle + 1
end

* unit charges against the mean of the two empty cycles
let base_p = (cycle_p[1] + cycle_p[9])/2
let base_n = (cycle_n[1] + cycle_n[9])/2
let drift_fc = 1e15*max(abs(cycle_p[9] - cycle_p[1]), abs(cycle_n[9] - cycle_n[1]))
let units = vector(14)
let k = 0
while k lt 7
  let units[k] = abs(cycle_p[k + 2] - base_p)
  let units[k + 7] = abs(cycle_n[k + 2] - base_n)
  let k = k + 1
end
let unit_mean = mean(units)
let spread_pct = 100*vecmax(abs(units - unit_mean))/unit_mean
let unit_mean_fc = 1e15*unit_mean
let units_fc = 1e15*units
echo "units_fc: $&units_fc"
echo "unit_mean_fc = $&unit_mean_fc"
echo "base_drift_fc = $&drift_fc"
echo "spread_pct = $&spread_pct"
.endc

.end
