loris-delta quantizer thresholds by bisection

.include ../spice/quantizer.spice

.param vdiff=0 vafter=0 vlast=0

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 1.4
rrefp refp_source vrefp 10
crefp vrefp 0 1n
vrefn_source refn_source 0 0.4
rrefn refn_source vrefn 10
crefn vrefn 0 1n

* phi1
vclk clk_source 0 pulse(0 {vdd} 10n 1.25n 1.25n 186.05n 390.625n)
rclk clk_source clk 50

* differential input
* The level steps during phi2 of the first and second cycles, which the decision-time run uses.
vinp inp_source 0 pwl(0 {0.9+vdiff/2} 250n {0.9+vdiff/2} 260n {0.9+vafter/2} 640n {0.9+vafter/2} 650n {0.9+vlast/2})
vinn inn_source 0 pwl(0 {0.9-vdiff/2} 250n {0.9-vdiff/2} 260n {0.9-vafter/2} 640n {0.9-vafter/2} 650n {0.9-vlast/2})
rinp inp_source inp_drive 500
rinn inn_source inn_drive 500

* OTA2 output in phi1
* We take its closed-loop output resistance as 1/(beta gm) = 5 kOhm (gm near 250 uS for 35 MHz
* into 1.1 pF, beta near 0.8 with Ci2 in feedback), so 4.5 kOhm of poly follows the bench's
* 500 ohm. Ci2 (7 Cu2 = 350 fF) loads each output and takes the kickback.
xrop inp_drive v2p 0 sky130_fd_pr__res_high_po w=1.41 l=18.3
xron inn_drive v2n 0 sky130_fd_pr__res_high_po w=1.41 l=18.3
xcip v2p 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcin v2n 0 sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

xquantizer vdd 0 v2p v2n vrefp vrefn clk 0 t0 t1 t2 t3 t4 t5 t6 quantizer

* logic inputs
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f

.save v(clk) v(vdd) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.save v(xquantizer.tap4) v(xquantizer.tap5) v(xquantizer.tap6) v(xquantizer.tap7)
.save v(xquantizer.tap8) v(xquantizer.tap9) v(xquantizer.tap10)
.save i(vsupply) i(vrefp_source) i(vrefn_source)

.control
set num_threads=1

* results, kept in the constant plot
* Each tran opens a new plot and drops the measures of the last one, so every result is
* copied into these vectors before the next run.
let threshold = vector(7)
let reference = vector(7)
let lsb = vector(7)
let decision = vector(7)
let ladder_current = 0
let power = 0

* bisection on each comparator
* The bracket is m +- 0.5 LSB, twice the limit, and six halvings leave 0.008 LSB. A threshold
* outside the bracket reads as its edge, which fails the row as it should. The decision is read
* in the second cycle, when phi1e falls 184.3 ns after phi1 rises at 400.6 ns. The first cycle starts
* from the operating point instead of a previous decision, and the ladder's taps take more than
* a period to recover from kickback.
let k = 0
while k < 7
  let m = k - 3
  let low = (m - 0.5) / 7
  let high = (m + 0.5) / 7
  let step = 0
  while step < 6
    let middle = (low + high) / 2
    alterparam vdiff = $&middle
    alterparam vafter = $&middle
    alterparam vlast = $&middle
    reset
    tran 1n 586n
    meas tran decided find v(t$&k) at=584.9n
    meas tran supply_now find v(vdd) at=584.9n
    if decided > supply_now / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold[k] = (low + high) / 2

  * taps and references before the second clock edge
  let tap_high = 7 + m
  let tap_low = 7 - m
  meas tran high_now find v(xquantizer.tap$&tap_high) at=399n
  meas tran low_now find v(xquantizer.tap$&tap_low) at=399n
  meas tran refp_pin find v(vrefp) at=399n
  meas tran refn_pin find v(vrefn) at=399n
  let reference[k] = high_now - low_now
  let lsb[k] = (refp_pin - refn_pin) / 7

  * decision time, ladder current and power, middle comparator
  * Three cycles at 10 mV below, above and below the threshold, timed from phi1 at the pin
  * to the output crossing half the supply, rising and then falling. The threshold moves by
  * more than 5 mV with the previous decision at ff_cold, so a smaller step can leave the output
  * unchanged. One comparator stands for the seven to keep a sample near a CPU minute.
  if k = 3
    let below = threshold[k] - 10m
    let above = threshold[k] + 10m
    alterparam vdiff = $&below
    alterparam vafter = $&above
    alterparam vlast = $&below
    reset
    tran 1n 830n
    meas tran supply_run find v(vdd) at=100n
    let half = supply_run / 2
    meas tran clock_rise when v(clk)=$&half rise=2
    meas tran output_rise when v(t$&k)=$&half rise=1 td=300n
    meas tran clock_third when v(clk)=$&half rise=3
    meas tran output_fall when v(t$&k)=$&half fall=1 td=700n
    let rise_delay = output_rise - clock_rise
    let fall_delay = output_fall - clock_third
    if rise_delay > fall_delay
      let decision[k] = rise_delay
    else
      let decision[k] = fall_delay
    end
    meas tran ladder_average avg i(vrefp_source) from=400.625n to=791.25n
    meas tran supply_average avg i(vsupply) from=400.625n to=791.25n
    meas tran refn_average avg i(vrefn_source) from=400.625n to=791.25n
    let ladder_current = -ladder_average
    let power = -(supply_run * supply_average + 1.4 * ladder_average + 0.4 * refn_average)
  end
  let k = k + 1
end

* results
let errors = (threshold - reference) / lsb
let k = 0
while k < 7
  let n = k + 1
  set index = "$&n"
  let error_now = errors[k]
  echo "error{$index}_lsb = $&error_now"
  let k = k + 1
end
let decision_ns = decision[3] * 1e9
echo "decision_ns = $&decision_ns"
let ladder_ua = ladder_current * 1e6
echo "ladder_ua = $&ladder_ua"
let quantizer_uw = power * 1e6
echo "quantizer_uw = $&quantizer_uw"
.endc

.end
