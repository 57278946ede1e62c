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

xquantizer vdd 0 v2p v2n vrefp vrefn clk t0 t1 t2 t3 t4 t5 t6 quantizer

* logic inputs
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f

.save v(clk) v(vdd) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

.control
set num_threads=1

* bisection on each comparator
* The bracket is m +- 1 LSB and nine halvings leave 0.004 LSB. The decision is read when
* phi1e falls, 184.3 ns after phi1 rises at 10 ns.
let lsb_ideal = 1/7
let threshold = vector(7)
let lsb = vector(7)
let decision = vector(7)
let k = 0
while k < 7
  let m = k - 3
  let low = (m - 1) * lsb_ideal
  let high = (m + 1) * lsb_ideal
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    alterparam vdiff = $&middle
    alterparam vafter = $&middle
    alterparam vlast = $&middle
    reset
    tran 0.1n 200n
    meas tran decided find v(t$&k) at=194.3n
    meas tran supply_now find v(vdd) at=194.3n
    if decided > supply_now / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold[k] = (low + high) / 2
  meas tran refp_pin find v(vrefp) at=194.3n
  meas tran refn_pin find v(vrefn) at=194.3n
  let lsb[k] = (refp_pin - refn_pin) / 7

  * decision time
  * Three cycles at 1 mV below, above and below the threshold, timed from phi1 at the pin
  * to the output crossing half the supply, rising and then falling.
  let below = threshold[k] - 1m
  let above = threshold[k] + 1m
  alterparam vdiff = $&below
  alterparam vafter = $&above
  alterparam vlast = $&below
  reset
  tran 0.1n 830n
  let half = supply_now / 2
  meas tran clock_rise when v(clk)=$&half rise=2
  meas tran output_rise when v(t$&k)=$&half rise=1 td=300n
  meas tran clock_third when v(clk)=$&half rise=3
  meas tran output_fall when v(t$&k)=$&half fall=1 td=700n
  let decision[k] = max(output_rise - clock_rise, output_fall - clock_third)
  let k = k + 1
end

* results
let errors = (threshold - (vector(7) - 3) * lsb) / lsb
let k = 0
while k < 7
  let n = k + 1
  set index = "$&n"
  let error_now = errors[k]
  echo "error{$index}_lsb = $&error_now"
  let k = k + 1
end
let decision_ns = vecmax(decision) * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
