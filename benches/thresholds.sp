loris-delta quantizer thresholds with OTA2 holding v2

.include quantizer_drive.spi

.save v(phi1) v(outp) v(outn) v(vdd) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.save v(xquant.tap4) v(xquant.tap5) v(xquant.tap6) v(xquant.tap7) v(xquant.tap8) v(xquant.tap9) v(xquant.tap10)

.control
set num_threads=1
let period = tperiod
let stop_time = 7*period + tread + 6n

* settings of each speed
* At 5 kHz a 4 ns step limit with trtol=1 gives the thresholds of a 0.25 ns run within 0.0002 LSB
* in a sixth of its time. With the default trtol the solver steps across the latch's firing edge
* and the thresholds scatter by up to 0.2 LSB. A reset drops the option, so it is set before each
* tran.
let max_step = 0.5n
let tolerance = 7
if period > 1u
  let max_step = 4n
  let tolerance = 1
end

* results, kept in the constant plot
* Each tran opens a new plot, so results are copied into these vectors before the next run.
let low = vector(7)
let high = vector(7)
let level = vector(7)
let offset = vector(7)
let threshold = vector(7)
let reference = vector(7)
let lsb = vector(7)
let errors = vector(7)
let ideal_errors = vector(7)
let k = 0
let n = 0
let m = 0
let step = 0
let value = 0

* bisection
* The bracket is m +- 0.5 LSB, twice the 20 kHz limit and wide enough for the mismatch samples
* at either speed, and six halvings leave 0.008 LSB. A threshold outside the bracket reads as its edge, which fails the row as it should. The level
* sets v2 in phi2, and the threshold is v2 as OTA2 holds it late in phi1. The outputs are read
* where phi1e falls and the logic registers them.
let k = 0
while k < 7
  let low[k] = (k - 3.5) / 7
  let high[k] = (k - 2.5) / 7
  let k = k + 1
end
let step = 0
while step < 6
  let level = (low + high) / 2
  let k = 0
  while k < 7
    let n = k + 1
    let value = level[k]
    alterparam level$&n = $&value
    let k = k + 1
  end
  reset
  option trtol=$&tolerance
  tran $&max_step $&stop_time
  let k = 0
  while k < 7
    let read_time = (k + 1)*period + tread
    let hold_time = (k + 1)*period + thold
    meas tran decided find v(t$&k) at=$&read_time
    meas tran supply_now find v(vdd) at=$&read_time
    meas tran v2p_now find v(outp) at=$&hold_time
    meas tran v2n_now find v(outn) at=$&hold_time
    let offset[k] = v2p_now - v2n_now - level[k]
    if decided > supply_now / 2
      let high[k] = level[k]
    else
      let low[k] = level[k]
    end
    let k = k + 1
  end
  let step = step + 1
end
let threshold = (low + high) / 2 + offset

* taps as the comparators sample them, references and LSB at the pins
let k = 0
while k < 7
  let m = k - 3
  let tap_high = 7 + m
  let tap_low = 7 - m
  let sample_time = (k + 1)*period - 1n
  meas tran high_now find v(xquant.tap$&tap_high) at=$&sample_time
  meas tran low_now find v(xquant.tap$&tap_low) at=$&sample_time
  meas tran refp_pin find v(vrefp) at=$&sample_time
  meas tran refn_pin find v(vrefn) at=$&sample_time
  let reference[k] = high_now - low_now
  let lsb[k] = (refp_pin - refn_pin) / 7
  let ideal_errors[k] = threshold[k] / lsb[k] - m
  let k = k + 1
end

* results
* error against the taps as sampled, ideal_error against m LSB of the references at the pins
let errors = (threshold - reference) / lsb
let k = 0
while k < 7
  let n = k + 1
  let error_now = errors[k]
  let ideal_now = ideal_errors[k]
  set index = "$&n"
  echo "error{$index}_lsb = $&error_now"
  echo "ideal_error{$index}_lsb = $&ideal_now"
  let k = k + 1
end
.endc

.end
