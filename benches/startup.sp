* startup: bias start-up from zero on a supply ramp

.param ramp_us=0.1
.csparam ramp_end={ramp_us*1e-6}
.csparam stop_time={ramp_us*1e-6+20e-6}

* The trapezoidal rule leaves a step-to-step ringing of several percent on the
* load current, which reads as a band exit, so integrate with Gear.
.options method=gear

* ramped supply
* The deck keeps its own supply instead of the shared include, because the supply ramps from
* zero. It needs no references or clocks.
vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply supply vdd 1
xbias vdd 0 ibias1 ibias2 bias

* OTA ibias inputs
* Each output is loaded by a copy of the OTAs' reference diode.
vmeter load1 ibias1 0
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xload2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* forced copy
* The same bias on a steady supply, with its core started by .ic. Its final
* current is the reference for the ramped copy.
vforced supplyf 0 {vdd}
rforced supplyf vddf 1
xforced vddf 0 fibias1 fibias2 bias
vmeterf loadf1 fibias1 0
xloadf1 loadf1 loadf1 vddf vddf sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xloadf2 fibias2 fibias2 vddf vddf sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
.ic v(xforced.nbias)=0.6 v(xforced.pbias)={vdd-0.8}

.control
set num_threads=1
save i(vmeter) i(vmeterf)
tran 10n $&stop_time

* reference current
let n = length(time)
let iforced = i(vmeterf)[n-1]
let forced_ua = iforced*1e6
echo "forced_ua = $&forced_ua"

* settling after the ramp
* A forced copy under 1 uA did not start either, so no figure is printed.
let outside = abs(i(vmeter) - iforced) gt 0.05*iforced
let last_exit = vecmax(outside*time)
let after = time ge ramp_end
let peak = vecmax(i(vmeter)*after)
if iforced gt 1e-6
  if peak gt 0.5*iforced
    let settle_us = max(0, last_exit - ramp_end)*1e6
    echo "settle_us = $&settle_us"
  else
    echo "bias dead: peak current after the ramp is under half the forced current"
  end
else
  echo "forced copy did not start"
end
.endc

.end
