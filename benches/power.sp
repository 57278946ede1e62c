loris-delta power from the supply and the references

.include sources.spi
.include modulator_fixture.spi

* 20 cycles after 10, times following the period
.csparam tstep={1n*period/390.625n}
.csparam tstop={30*period + 31.25n}
.csparam average_from={10*period}
.csparam average_to={30*period}

.options klu

.control
set num_threads=1
save i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) v(supply)
tran $&tstep $&tstop

* Source currents flow into the + pin, so the power a source delivers is -V I.
meas tran supply_current avg i(vsupply) from=$&average_from to=$&average_to
meas tran refp_current avg i(vrefp_src) from=$&average_from to=$&average_to
meas tran refn_current avg i(vrefn_src) from=$&average_from to=$&average_to
meas tran cm_current avg i(vcm_src) from=$&average_from to=$&average_to
meas tran supply_level avg v(supply) from=$&average_from to=$&average_to
let supply_mw = -1000 * supply_level * supply_current
let reference_mw = -1000 * (1.4 * refp_current + 0.4 * refn_current + 0.9 * cm_current)
let analog_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "analog_mw = $&analog_mw"
.endc
.end
