loris-delta quantizer thresholds with OTA2 holding v2

.include ../spice/quantizer.spice
.include sources.spi

.param cm=0
.param level1=-0.4286 level2=-0.2857 level3=-0.1429 level4=0 level5=0.1429 level6=0.2857 level7=0.4286
.csparam tperiod={period}

* Cycle 0 starts from the operating point with v2 forced. Cycles 1 to 7 each test one
* comparator, in order, at the level that the phi2 before them set.

* bias
xbias vdd 0 ibias1 ibias2 bias
xload1 ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* phase inverses, as in integrator2
xphi1_p phi1b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi1_n phi1b phi1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi2_p phi2b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi2_n phi2b phi2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA2 with Ci2 and its common-mode loop, as integrator2 holds them in phi1
* The common-mode shift of v2 enters as an offset of the CMFB's vcm.
vcm_shift vcm vcm_cmfb dc {-cm}
xota vdd 0 sumn sump outp outn cmfb vbcm ibias2 ota2
xcmfb vdd 0 outp outn vcm_cmfb vbcm cmfb phi1 phi1b phi2 phi2b cmfb
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* wires of integrator2 and the modulator
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_outp outp 0 50f
cw_outn outn 0 50f

* setting v2 in phi2
* Early in phi2 the summing nodes are held at vrefn and the outputs at the wanted level, which
* charges Ci2 as the loop's integration would. The summing nodes are let go first, then the
* outputs, and OTA2 holds v2 in feedback for the last 90 ns of phi2 and through phi1.
.param force_on=200n sum_off=285n force_off=290n
vsetp setp_src 0 pwl(0 {0.9 + cm + level1/2}
+ {period + 100n} {0.9 + cm + level1/2} {period + 101n} {0.9 + cm + level2/2}
+ {2*period + 100n} {0.9 + cm + level2/2} {2*period + 101n} {0.9 + cm + level3/2}
+ {3*period + 100n} {0.9 + cm + level3/2} {3*period + 101n} {0.9 + cm + level4/2}
+ {4*period + 100n} {0.9 + cm + level4/2} {4*period + 101n} {0.9 + cm + level5/2}
+ {5*period + 100n} {0.9 + cm + level5/2} {5*period + 101n} {0.9 + cm + level6/2}
+ {6*period + 100n} {0.9 + cm + level6/2} {6*period + 101n} {0.9 + cm + level7/2})
rsetp setp_src setp 50
vsetn setn_src 0 pwl(0 {0.9 + cm - level1/2}
+ {period + 100n} {0.9 + cm - level1/2} {period + 101n} {0.9 + cm - level2/2}
+ {2*period + 100n} {0.9 + cm - level2/2} {2*period + 101n} {0.9 + cm - level3/2}
+ {3*period + 100n} {0.9 + cm - level3/2} {3*period + 101n} {0.9 + cm - level4/2}
+ {4*period + 100n} {0.9 + cm - level4/2} {4*period + 101n} {0.9 + cm - level5/2}
+ {5*period + 100n} {0.9 + cm - level5/2} {5*period + 101n} {0.9 + cm - level6/2}
+ {6*period + 100n} {0.9 + cm - level6/2} {6*period + 101n} {0.9 + cm - level7/2})
rsetn setn_src setn 50

* force windows, the first from the operating point
vforce_first force_first 0 pwl(0 {vdd} {force_off} {vdd} {force_off + edge} 0)
vforce force_src force_first pulse(0 {vdd} {period + force_on} {edge} {edge} {force_off - force_on - edge} {period})
rforce force_src force 50
vforce_bar_first force_bar_first 0 pwl(0 0 {force_off} 0 {force_off + edge} {vdd})
vforce_bar force_bar_src force_bar_first pulse(0 {-vdd} {period + force_on} {edge} {edge} {force_off - force_on - edge} {period})
rforce_bar force_bar_src force_bar 50
vsum_first sum_first 0 pwl(0 {vdd} {sum_off} {vdd} {sum_off + edge} 0)
vsum sum_src sum_first pulse(0 {vdd} {period + force_on} {edge} {edge} {sum_off - force_on - edge} {period})
rsum sum_src sum_hold 50
xforce_p setp outp force force_bar vdd 0 tgate
xforce_n setn outn force force_bar vdd 0 tgate
xhold_p sump vrefn sum_hold 0 nswitch
xhold_n sumn vrefn sum_hold 0 nswitch

* CMFB node starts at vbcm, where the switched-capacitor loop brings it with v2 at vcm
vprime prime_src 0 pwl(0 {vdd} {force_off} {vdd} {force_off + edge} 0)
rprime prime_src prime 50
vprime_bar prime_bar_src 0 pwl(0 0 {force_off} 0 {force_off + edge} {vdd})
rprime_bar prime_bar_src prime_bar 50
xprime cmfb vbcm prime prime_bar vdd 0 tgate

xquant vdd 0 outp outn vrefp vrefn phi1 phi2 t0 t1 t2 t3 t4 t5 t6 quantizer

* logic inputs
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f

.save v(phi1) v(outp) v(outn) v(vdd) v(vrefp) v(vrefn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.save v(xquant.tap4) v(xquant.tap5) v(xquant.tap6) v(xquant.tap7) v(xquant.tap8) v(xquant.tap9) v(xquant.tap10)
.save v(xquant.xcomp0.twin) v(xquant.xcomp1.twin) v(xquant.xcomp2.twin) v(xquant.xcomp3.twin)
.save v(xquant.xcomp4.twin) v(xquant.xcomp5.twin) v(xquant.xcomp6.twin)

.control
set num_threads=1
let period = tperiod
let stop_time = 7*period + 190n

* results, kept in the constant plot
* Each tran opens a new plot, so results are copied into these vectors before the next run.
let low = vector(7)
let high = vector(7)
let level = vector(7)
let offset = vector(7)
let threshold = vector(7)
let reference = vector(7)
let lsb = vector(7)
let decision = vector(7)
let shift = vector(7)
let middle = vector(7)
let errors = vector(7)
let cm_shift_lsb = 0
let decision_ns = 0
let half = 0
let k = 0
let n = 0
let m = 0
let step = 0
let value = 0

* nominal bisection
* The bracket is m +- 0.5 LSB, twice the limit, and six halvings leave 0.008 LSB. A threshold
* outside the bracket reads as its edge, which fails the row as it should. The level sets v2
* in phi2, and the threshold is v2 as OTA2 holds it in phi1, 150 ns after the cycle starts.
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
  tran 0.5n $&stop_time
  let k = 0
  while k < 7
    let read_time = (k + 1)*period + 185.5n
    let hold_time = (k + 1)*period + 150n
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
let middle = (low + high) / 2
let threshold = middle + offset

* taps and references as the comparators sample them, the ladder and LSB at the pins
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
  let k = k + 1
end

* decision time, 5 mV above each threshold
* From phi1 at the pin to the first output of the comparator under test, or its twin, at half
* the supply.
let k = 0
while k < 7
  let n = k + 1
  let value = middle[k] + 5m
  alterparam level$&n = $&value
  let k = k + 1
end
reset
tran 0.5n $&stop_time
meas tran supply_run find v(vdd) at=100n
let half = supply_run / 2
let k = 0
while k < 7
  let n = k + 1
  let start = (k + 1)*period - 10n
  let finish = (k + 1)*period + 180n
  set comparator = "$&k"
  let valid = (v(t{$comparator}) + v(xquant.xcomp{$comparator}.twin) + abs(v(t{$comparator}) - v(xquant.xcomp{$comparator}.twin))) / 2
  meas tran clock_rise when v(phi1)=$&half rise=1 from=$&start to=$&finish
  meas tran output_valid when valid=$&half rise=1 from=$&start to=$&finish
  let decision[k] = output_valid - clock_rise
  let k = k + 1
end

* common-mode shift
* v2 50 mV below vcm, bisected over +- 0.125 LSB around each nominal threshold
alterparam cm = -0.05
let low = middle - 0.125 / 7
let high = middle + 0.125 / 7
let step = 0
while step < 4
  let level = (low + high) / 2
  let k = 0
  while k < 7
    let n = k + 1
    let value = level[k]
    alterparam level$&n = $&value
    let k = k + 1
  end
  reset
  tran 0.5n $&stop_time
  let k = 0
  while k < 7
    let read_time = (k + 1)*period + 185.5n
    let hold_time = (k + 1)*period + 150n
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
let shift = ((low + high) / 2 + offset - threshold) / lsb

* results
let errors = (threshold - reference) / lsb
let k = 0
let cm_shift_lsb = 0
let decision_ns = 0
while k < 7
  let n = k + 1
  let error_now = errors[k]
  set index = "$&n"
  echo "error{$index}_lsb = $&error_now"
  if abs(shift[k]) > cm_shift_lsb
    let cm_shift_lsb = abs(shift[k])
  end
  if decision[k] * 1e9 > decision_ns
    let decision_ns = decision[k] * 1e9
  end
  let k = k + 1
end
echo "cm_shift_lsb = $&cm_shift_lsb"
echo "decision_ns = $&decision_ns"
.endc

.end
