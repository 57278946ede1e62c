loris-delta tracking a DC input, 16 settling and 96 averaged codes

.include modulator_fixture.spi

.control
set num_threads=1
save v(phi1e) v(code0) v(code1) v(code2) v(vinp_src) v(vinn_src) v(supply) v(vrefp) v(vrefn)
tran 10n 44.15u
let clock = v(phi1e)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let vin = v(vinp_src) - v(vinn_src)
let supply = v(supply)
write track.raw clock code0 code1 code2 vin supply
let vref_diff = v(vrefp) - v(vrefn)
meas tran vref_pins avg vref_diff from=6.25u to=43.75u
let vref_mv = 1000*vref_pins
echo "vref_pins_mv = $&vref_mv"
.endc
.end
