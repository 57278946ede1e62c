* startup: bias start-up from zero on a supply ramp

.param ramp_us=0.1 lp=0
.csparam ramp_end={ramp_us*1e-6}
.csparam stop_time={ramp_us*1e-6+20e-6}
.csparam change_first={ramp_us*1e-6+10e-6}
.csparam change_second={ramp_us*1e-6+15e-6}

* The trapezoidal rule leaves a step-to-step ringing of several percent on the
* load current, which reads as a band exit, so integrate with Gear.
.options method=gear

* ramped supply
* The deck keeps its own supply instead of the shared include, because the supply ramps from
* zero. It needs no references or clocks.
vsupply supply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rsupply supply vdd 1
* The speed pin is tied to the ramping supply or to ground.
blp lp 0 v = {lp}*v(vdd)
xbias vdd 0 lp ibias1 ibias2 bias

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
blpf lpf 0 v = {lp}*v(vddf)
xforced vddf 0 lpf fibias1 fibias2 bias
vmeterf loadf1 fibias1 0
xloadf1 loadf1 loadf1 vddf vddf sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xloadf2 fibias2 fibias2 vddf vddf sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
.ic v(xforced.nbias)=0.6 v(xforced.pbias)={vdd-0.8}

* changes of speed
* A third copy starts at the deck's speed and changes to the other one 10 us after the ramp,
* then back 5 us later, each in 1 ns as the host's pin would.
vchange supplyc 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rchange supplyc vddc 1
vlpc lpc_src 0 pwl(0 {lp*vdd} {ramp_us*1e-6+10e-6} {lp*vdd} {ramp_us*1e-6+10e-6+1e-9} {(1-lp)*vdd}
+ {ramp_us*1e-6+15e-6} {(1-lp)*vdd} {ramp_us*1e-6+15e-6+1e-9} {lp*vdd})
rlpc lpc_src lpc 50
xchange vddc 0 lpc cibias1 cibias2 bias
vmeterc loadc1 cibias1 0
xloadc1 loadc1 loadc1 vddc vddc sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xloadc2 cibias2 cibias2 vddc vddc sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

.control
set num_threads=1
save i(vmeter) i(vmeterf) i(vmeterc)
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

    * each change of speed, against the current just before the next change or the end
    meas tran other_current find i(vmeterc) at=$&change_second
    meas tran back_current find i(vmeterc) at=$&stop_time
    let away = abs(i(vmeterc) - other_current) gt 0.05*abs(other_current)
    let window = (time ge change_first) * (time lt change_second)
    let change_away_us = max(0, vecmax(away*window*time) - change_first)*1e6
    let home = abs(i(vmeterc) - back_current) gt 0.05*abs(back_current)
    let after_second = time ge change_second
    let change_back_us = max(0, vecmax(home*after_second*time) - change_second)*1e6
    let other_ratio = other_current/back_current
    echo "change_away_us = $&change_away_us"
    echo "change_back_us = $&change_back_us"
    echo "other_speed_ratio = $&other_ratio"
  else
    echo "bias dead: peak current after the ramp is under half the forced current"
  end
else
  echo "forced copy did not start"
end
.endc

.end
