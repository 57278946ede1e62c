* switches: on-resistance of each analog switch from 0.3 to 1.5 V

.include sources.spi

* gate drive
vhigh high 0 {vdd}
vlow low 0 0

* swept level
* Each switch sits between the swept node and a copy of it 1 mV higher, so the
* current through that copy's source is 1 mV over the on-resistance.
vsweep level 0 0.9

* transmission gate, on
rtg_clk high tg_clk 50
rtg_clkb low tg_clkb 50
vtg_probe tg_b level 1m
xtg level tg_b tg_clk tg_clkb vdd 0 tgate

* top-plate switch, on
rns_clk high ns_clk 50
vns_probe ns_b level 1m
xns level ns_b ns_clk 0 nswitch

* DAC unit to vrefp: select and phi2 high
* The unit's other reference pins follow the swept level, so its off switches
* carry no current.
rp_select high p_select 50
rp_phi1 low p_phi1 50
rp_phi1b high p_phi1b 50
rp_phi2 high p_phi2 50
rp_phi2b low p_phi2b 50
vp_probe p_plate level 1m
xgate_refp vdd 0 p_select p_phi2 p_phi2b p_gate_high p_gate_low dac_gate
xdac_refp vdd 0 p_plate level level level p_gate_high p_gate_low p_phi1 p_phi1b dac_switch

* DAC unit to vrefn: select low, phi2 high
rn_select low n_select 50
rn_phi1 low n_phi1 50
rn_phi1b high n_phi1b 50
rn_phi2 high n_phi2 50
rn_phi2b low n_phi2b 50
vn_probe n_plate level 1m
xgate_refn vdd 0 n_select n_phi2 n_phi2b n_gate_high n_gate_low dac_gate
xdac_refn vdd 0 n_plate level level level n_gate_high n_gate_low n_phi1 n_phi1b dac_switch

* DAC unit to vcm: phi1 high
rc_select low c_select 50
rc_phi1 high c_phi1 50
rc_phi1b low c_phi1b 50
rc_phi2 low c_phi2 50
rc_phi2b high c_phi2b 50
vc_probe c_plate level 1m
xgate_vcm vdd 0 c_select c_phi2 c_phi2b c_gate_high c_gate_low dac_gate
xdac_vcm vdd 0 c_plate level level level c_gate_high c_gate_low c_phi1 c_phi1b dac_switch

.control
set num_threads=1
save v(level) i(vtg_probe) i(vns_probe) i(vp_probe) i(vn_probe) i(vc_probe)
dc vsweep 0.3 1.5 0.01

let level = v(level)
let tg_ohm = 1m/abs(i(vtg_probe))
let ns_ohm = 1m/abs(i(vns_probe))
let refp_ohm = 1m/abs(i(vp_probe))
let refn_ohm = 1m/abs(i(vn_probe))
let vcm_ohm = 1m/abs(i(vc_probe))

* ranges in use
* The top plates sit at vrefn, and 0.3 to 0.5 V covers their kick at the
* start of phi2. The references are read within 50 mV of 1.4 V and 0.4 V.
let input_range = (level gt 0.395) & (level lt 1.405)
let vcm_range = (level gt 0.495) & (level lt 1.305)
let top_range = (level gt 0.295) & (level lt 0.505)
let refp_range = (level gt 1.345) & (level lt 1.455)
let refn_range = (level gt 0.345) & (level lt 0.455)

* transmission gate as input switch
let tgate_max_ohm = vecmax(tg_ohm*input_range)
let tgate_min_ohm = -vecmax(-(tg_ohm*input_range + 1e9*(1 - input_range)))
let tgate_spread_ohm = tgate_max_ohm - tgate_min_ohm
let tgate_vcm_max_ohm = vecmax(tg_ohm*vcm_range)
echo "tgate_max_ohm = $&tgate_max_ohm"
echo "tgate_spread_ohm = $&tgate_spread_ohm"
echo "tgate_vcm_max_ohm = $&tgate_vcm_max_ohm"

let nswitch_max_ohm = vecmax(ns_ohm*top_range)
echo "nswitch_max_ohm = $&nswitch_max_ohm"

let dac_vrefp_ohm = vecmax(refp_ohm*refp_range)
let dac_vrefn_ohm = vecmax(refn_ohm*refn_range)
let dac_vcm_max_ohm = vecmax(vcm_ohm*vcm_range)
echo "dac_vrefp_ohm = $&dac_vrefp_ohm"
echo "dac_vrefn_ohm = $&dac_vrefn_ohm"
echo "dac_vcm_max_ohm = $&dac_vcm_max_ohm"
.endc

.end
