loris-delta changing speed at +50% of full scale: 20 codes at 2.56 MHz, 112 at 640 kHz, 112 at 2.56 MHz

* The deck writes its supply, references, lp and clocks out rather than taking the shared
* include, because the clock and lp change in the run.
.param edge=1.25n fast=390.625n slow=1562.5n
.param down={20*fast} up={20*fast + 112*slow}
* the fixture's reset counts cycles of the first speed
.param period={fast}

.include modulator_fixture.spi

.csparam tstop={up + 112*fast + 10n}

.options klu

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

* lp rises and falls with phi1 at the changes
vlp lp_src 0 pwl(0 0 {down} 0 {down + edge} {vdd} {up} {vdd} {up + edge} 0)
rlp lp_src lp 50

* clock phases, three pulse trains in series for each
* Each train rests at 0 V outside its own cycles. The phases keep their gaps in ns at both
* speeds, as in sources.spi, and the last train runs to the end.
vphi1_first phi1_first 0 pulse(0 {vdd} 0 {edge} {edge} {fast/2 - 8n - edge} {fast} 20)
vphi1_slow phi1_slow phi1_first pulse(0 {vdd} {down} {edge} {edge} {slow/2 - 8n - edge} {slow} 112)
vphi1_last phi1_src phi1_slow pulse(0 {vdd} {up} {edge} {edge} {fast/2 - 8n - edge} {fast})
rphi1 phi1_src phi1 50
vphi1e_first phi1e_first 0 pulse(0 {vdd} 0 {edge} {edge} {fast/2 - 11n - edge} {fast} 20)
vphi1e_slow phi1e_slow phi1e_first pulse(0 {vdd} {down} {edge} {edge} {slow/2 - 11n - edge} {slow} 112)
vphi1e_last phi1e_src phi1e_slow pulse(0 {vdd} {up} {edge} {edge} {fast/2 - 11n - edge} {fast})
rphi1e phi1e_src phi1e 50
vphi2_first phi2_first 0 pulse(0 {vdd} {fast/2} {edge} {edge} {fast/2 - 8n - edge} {fast} 20)
vphi2_slow phi2_slow phi2_first pulse(0 {vdd} {down + slow/2} {edge} {edge} {slow/2 - 8n - edge} {slow} 112)
vphi2_last phi2_src phi2_slow pulse(0 {vdd} {up + fast/2} {edge} {edge} {fast/2 - 8n - edge} {fast})
rphi2 phi2_src phi2 50
vphi2e_first phi2e_first 0 pulse(0 {vdd} {fast/2} {edge} {edge} {fast/2 - 11n - edge} {fast} 20)
vphi2e_slow phi2e_slow phi2e_first pulse(0 {vdd} {down + slow/2} {edge} {edge} {slow/2 - 11n - edge} {slow} 112)
vphi2e_last phi2e_src phi2e_slow pulse(0 {vdd} {up + fast/2} {edge} {edge} {fast/2 - 11n - edge} {fast})
rphi2e phi2e_src phi2e 50

.control
set num_threads=1
save v(phi1e) v(lp) v(code0) v(code1) v(code2) v(vinp_src) v(vinn_src) v(supply) v(vrefp) v(vrefn)
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 10n $&tstop
let clock = v(phi1e)
let lp = v(lp)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let vin = v(vinp_src) - v(vinn_src)
let supply = v(supply)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
write speed_change.raw clock lp code0 code1 code2 vin supply v1 v2

* integrator swings over both changes
meas tran v1_max max v1 from=2u
meas tran v1_min min v1 from=2u
meas tran v2_max max v2 from=2u
meas tran v2_min min v2 from=2u
let v1_peak = (abs(v1_max) + abs(v1_min) + abs(abs(v1_max) - abs(v1_min))) / 2
let v2_peak = (abs(v2_max) + abs(v2_min) + abs(abs(v2_max) - abs(v2_min))) / 2
echo "v1_peak_v = $&v1_peak"
echo "v2_peak_v = $&v2_peak"
.endc
.end
