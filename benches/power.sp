loris-delta power from the supply and the references

.include modulator_fixture.spi

.control
set num_threads=1
save i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(supply)
tran 1n 11.75u

* 20 cycles after 10
* Source currents flow into the + pin, so the power a source delivers is -V I.
let start = 10*390.625n
let stop = 30*390.625n
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
meas tran refp_current avg i(vrefp_src) from=$&start to=$&stop
meas tran refn_current avg i(vrefn_src) from=$&start to=$&stop
meas tran cm_current avg i(vcm_src) from=$&start to=$&stop
meas tran supply_level avg v(supply) from=$&start to=$&stop
let supply_mw = -1000 * supply_level * supply_current
let reference_mw = -1000 * (1.4 * refp_current + 0.4 * refn_current + 0.9 * cm_current)
let analog_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "analog_mw = $&analog_mw"
.endc
.end
