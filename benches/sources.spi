* supply, references, speed pin and clock phases of the benches

* The phases keep their gaps in ns at both speeds: phi1 falls 8 ns before half the period,
* phi1e 3 ns before phi1, phi2 rises at half the period and falls 8 ns before its end, phi2e
* 3 ns before phi2.
.param lp=0 edge=1.25n
.param period={390.625n*(1 + 3*lp)}
.param phi1_fall={period/2 - 8n} phi1e_fall={period/2 - 11n}
.param phi2_rise={period/2} phi2_fall={period - 8n} phi2e_fall={period - 11n}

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

* clock phases, 1 ns from 10 to 90%
vphi1 phi1_src 0 pulse(0 {vdd} 0 {edge} {edge} {phi1_fall - edge} {period})
rphi1 phi1_src phi1 50
vphi1e phi1e_src 0 pulse(0 {vdd} 0 {edge} {edge} {phi1e_fall - edge} {period})
rphi1e phi1e_src phi1e 50
vphi2 phi2_src 0 pulse(0 {vdd} {phi2_rise} {edge} {edge} {phi2_fall - phi2_rise - edge} {period})
rphi2 phi2_src phi2 50
vphi2e phi2e_src 0 pulse(0 {vdd} {phi2_rise} {edge} {edge} {phi2e_fall - phi2_rise - edge} {period})
rphi2e phi2e_src phi2e 50
