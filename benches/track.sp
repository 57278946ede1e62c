loris-delta tracking a DC input, 16 settling and 96 averaged codes

.include sources.spi
.include modulator_fixture.spi

* times follow the period, the reset cycles counting as settling codes
.csparam tstep={10n*period/390.625n}
.csparam tstop={113*period + 9.375n}
.csparam average_from={16*period}
.csparam average_to={112*period}
.csparam swing_from={2u*period/390.625n}

* KLU gives the same codes as the default solver in about 30% less CPU time
.options klu

.control
set num_threads=1
save v(phi1e) v(code0) v(code1) v(code2) v(vinp_src) v(vinn_src) v(supply) v(vrefp) v(vrefn)
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6)
tran $&tstep $&tstop
let clock = v(phi1e)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let vin = v(vinp_src) - v(vinn_src)
let supply = v(supply)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let sel0 = v(sel0)
let sel1 = v(sel1)
let sel2 = v(sel2)
let sel3 = v(sel3)
let sel4 = v(sel4)
let sel5 = v(sel5)
let sel6 = v(sel6)
write track.raw clock code0 code1 code2 vin supply v1 v2 sel0 sel1 sel2 sel3 sel4 sel5 sel6
let vref_diff = v(vrefp) - v(vrefn)
meas tran vref_pins avg vref_diff from=$&average_from to=$&average_to
let vref_mv = 1000*vref_pins
echo "vref_pins_mv = $&vref_mv"

* second integrator's swing after reset
meas tran v2_max max v2 from=$&swing_from
meas tran v2_min min v2 from=$&swing_from
meas tran v2p_high max v(xdut.v2p) from=$&swing_from
meas tran v2n_high max v(xdut.v2n) from=$&swing_from
meas tran v2p_low min v(xdut.v2p) from=$&swing_from
meas tran v2n_low min v(xdut.v2n) from=$&swing_from
let v2_peak = (abs(v2_max) + abs(v2_min) + abs(abs(v2_max) - abs(v2_min))) / 2
let v2_high = (v2p_high + v2n_high + abs(v2p_high - v2n_high)) / 2
let v2_low = (v2p_low + v2n_low - abs(v2p_low - v2n_low)) / 2
echo "v2_peak_v = $&v2_peak"
echo "v2_high_v = $&v2_high"
echo "v2_low_v = $&v2_low"
.endc
.end
