* supply, references and clock phases of the benches

.param period=390.625n edge=1.25n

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

* clock phases, 1 ns from 10 to 90%
vphi1 phi1_src 0 pulse(0 {vdd} 0 {edge} {edge} {187.3n - edge} {period})
rphi1 phi1_src phi1 50
vphi1e phi1e_src 0 pulse(0 {vdd} 0 {edge} {edge} {184.3n - edge} {period})
rphi1e phi1e_src phi1e 50
vphi2 phi2_src 0 pulse(0 {vdd} 195.3n {edge} {edge} {187.3n - edge} {period})
rphi2 phi2_src phi2 50
vphi2e phi2e_src 0 pulse(0 {vdd} 195.3n {edge} {edge} {184.3n - edge} {period})
rphi2e phi2e_src phi2e 50
