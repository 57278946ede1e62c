loris-delta comparator timing and common-mode shift with OTA2 holding v2

.include quantizer_drive.spi

.save v(phi1) v(outp) v(outn) v(vdd) v(vcm) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.save v(xquant.xcomp0.twin) v(xquant.xcomp1.twin) v(xquant.xcomp2.twin) v(xquant.xcomp3.twin)
.save v(xquant.xcomp4.twin) v(xquant.xcomp5.twin) v(xquant.xcomp6.twin)
.save v(xquant.xcomp0.track) v(xquant.xcomp1.track) v(xquant.xcomp2.track) v(xquant.xcomp3.track)
.save v(xquant.xcomp4.track) v(xquant.xcomp5.track) v(xquant.xcomp6.track)
.save v(xquant.xcomp0.fire) v(xquant.xcomp1.fire) v(xquant.xcomp2.fire) v(xquant.xcomp3.fire)
.save v(xquant.xcomp4.fire) v(xquant.xcomp5.fire) v(xquant.xcomp6.fire)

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
let common = vector(7)
let middle = vector(7)
let threshold = vector(7)
let lsb = vector(7)
let decision = vector(7)
let opening = vector(7)
let gap = vector(7)
let shift = vector(7)
let cm_correction = 0
let cm_uncorrected_mv = 0
let cm_nominal_mv = 0
let cm_shifted_mv = 0
let cm_shifted_up_mv = 0
let cm_shift_lsb = 0
let half = 0
let k = 0
let n = 0
let side = 0
let step = 0
let value = 0

* nominal bisection
* As in the thresholds bench, m +- 0.5 LSB and six halvings, with outputs read where phi1e falls
* and the threshold taken as v2 late in phi1. OTA2 and its CMFB leave v2's common mode several mV
* off vcm, so the first run measures it and the later runs move the cm parameter to cancel it. The
* common-mode runs below then start from v2 at vcm.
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
    meas tran vcm_now find v(vcm) at=$&hold_time
    let offset[k] = v2p_now - v2n_now - level[k]
    let common[k] = (v2p_now + v2n_now) / 2 - vcm_now
    if decided > supply_now / 2
      let high[k] = level[k]
    else
      let low[k] = level[k]
    end
    let k = k + 1
  end
  if step = 0
    let cm_uncorrected_mv = mean(common) * 1000
    let cm_correction = -mean(common)
    alterparam cm = $&cm_correction
  end
  let step = step + 1
end
let middle = (low + high) / 2
let threshold = middle + offset
let cm_nominal_mv = mean(common) * 1000

* LSB at the pins
let k = 0
while k < 7
  let sample_time = (k + 1)*period - 1n
  meas tran refp_pin find v(vrefp) at=$&sample_time
  meas tran refn_pin find v(vrefn) at=$&sample_time
  let lsb[k] = (refp_pin - refn_pin) / 7
  let k = k + 1
end

* decision time, 5 mV above each threshold
* From phi1 at the pin to the first output of the comparator under test, or its twin, at half
* the supply. The same run times the comparator's own edges, all at half the supply: phi1 to
* track falling (v2 switches open) and track falling to fire rising (latch fires).
let k = 0
while k < 7
  let n = k + 1
  let value = middle[k] + 5m
  alterparam level$&n = $&value
  let k = k + 1
end
reset
option trtol=$&tolerance
tran $&max_step $&stop_time
meas tran supply_run find v(vdd) at=100n
let half = supply_run / 2
let k = 0
while k < 7
  let start = (k + 1)*period - 10n
  let finish = (k + 1)*period + tread
  set comparator = "$&k"
  let valid = (v(t{$comparator}) + v(xquant.xcomp{$comparator}.twin) + abs(v(t{$comparator}) - v(xquant.xcomp{$comparator}.twin))) / 2
  meas tran clock_rise when v(phi1)=$&half rise=1 from=$&start to=$&finish
  meas tran output_valid when valid=$&half rise=1 from=$&start to=$&finish
  meas tran track_fall when v(xquant.xcomp{$comparator}.track)=$&half fall=1 from=$&start to=$&finish
  meas tran fire_rise when v(xquant.xcomp{$comparator}.fire)=$&half rise=1 from=$&start to=$&finish
  let decision[k] = output_valid - clock_rise
  let opening[k] = track_fall - clock_rise
  let gap[k] = fire_rise - track_fall
  let k = k + 1
end

* common-mode shift, v2 50 mV below and then 50 mV above vcm
* Three halvings over +- 0.0625 LSB around each nominal threshold leave 0.008 LSB, and a shift
* beyond the bracket reads above the row's 0.05 LSB.
let side = -1
while side < 2
  let value = cm_correction + side * 0.05
  alterparam cm = $&value
  let low = middle - 0.0625 / 7
  let high = middle + 0.0625 / 7
  let step = 0
  while step < 3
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
      meas tran vcm_now find v(vcm) at=$&hold_time
      let offset[k] = v2p_now - v2n_now - level[k]
      let common[k] = (v2p_now + v2n_now) / 2 - vcm_now
      if decided > supply_now / 2
        let high[k] = level[k]
      else
        let low[k] = level[k]
      end
      let k = k + 1
    end
    let step = step + 1
  end
  let shift = ((low + high) / 2 + offset - threshold) / lsb
  let k = 0
  while k < 7
    if abs(shift[k]) > cm_shift_lsb
      let cm_shift_lsb = abs(shift[k])
    end
    let k = k + 1
  end
  if side < 0
    let cm_shifted_mv = mean(common) * 1000
  else
    let cm_shifted_up_mv = mean(common) * 1000
  end
  let side = side + 2
end

* results
let decision_ns = 0
let open_ns = 1000
let gap_ns = 1000
let k = 0
while k < 7
  let n = k + 1
  let open_now = opening[k] * 1e9
  let gap_now = gap[k] * 1e9
  set index = "$&n"
  echo "open{$index}_ns = $&open_now"
  echo "gap{$index}_ns = $&gap_now"
  if decision[k] * 1e9 > decision_ns
    let decision_ns = decision[k] * 1e9
  end
  if open_now < open_ns
    let open_ns = open_now
  end
  if gap_now < gap_ns
    let gap_ns = gap_now
  end
  let k = k + 1
end
echo "open_ns = $&open_ns"
echo "gap_ns = $&gap_ns"
echo "decision_ns = $&decision_ns"
echo "cm_shift_lsb = $&cm_shift_lsb"
echo "cm_uncorrected_mv = $&cm_uncorrected_mv"
echo "cm_nominal_mv = $&cm_nominal_mv"
echo "cm_shifted_mv = $&cm_shifted_mv"
echo "cm_shifted_up_mv = $&cm_shifted_up_mv"
.endc

.end
