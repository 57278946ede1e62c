loris-delta first OTA in its integrator: loop gains, static gain and noise

.include ../spice/integrator1.spice
.include ota_sampler2.spi
.include ../spice/modulator.spice
.include sources.spi

.param cycles=8
* The operating points are read near the end of each phase of the last cycle, 7.3125 ns before
* phi1 and 7.625 ns before phi2 falls (180 and 375 ns into the cycle at the 20 kHz speed).
.csparam hold1={(cycles-1)*period + phi1_fall - 7.3125n}
.csparam hold2={(cycles-1)*period + phi2_fall - 7.625n}
.csparam stop={cycles*period}
.csparam supply={vdd}
* signal band, the clock over 128: 20 kHz, or 5 kHz with lp high
.csparam band_edge={1/(128*period)}

* .noise needs the default solver
.options sparse

* input and DAC in balance
* Three units high give -1/7 V of DAC level, and the input sits at the same level, so the
* integrator holds its output from cycle to cycle.
vinp_src vinp_src 0 {0.9 - 0.5/7}
rinp vinp_src vinp 500
vinn_src vinn_src 0 {0.9 + 0.5/7}
rinn vinn_src vinn 500
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0

xbias vdd 0 lp ibias1 ibias2 bias

* second OTA's bias input
xload2 ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74

* OTA in its integrator
vmeter vdd vdd_ota 0
xota vdd_ota 0 ota_inp sump ota_outp ota_outn cmfb vbcm ibias1 ota1
vnoise ota_inp sumn dc 0 ac 0
xframe vdd 0 vinp vinn vrefp vrefn vcm phi1 phi1e phi2 phi2e
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ outp outn sump sumn cmfb vbcm integrator1_frame

* DAC gating
xdrive vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 phi2
+ gate_high_p0 gate_low_p0 gate_high_n0 gate_low_n0 gate_high_p1 gate_low_p1 gate_high_n1 gate_low_n1
+ gate_high_p2 gate_low_p2 gate_high_n2 gate_low_n2 gate_high_p3 gate_low_p3 gate_high_n3 gate_low_n3
+ gate_high_p4 gate_low_p4 gate_high_n4 gate_low_n4 gate_high_p5 gate_low_p5 gate_high_n5 gate_low_n5
+ gate_high_p6 gate_low_p6 gate_high_n6 gate_low_n6
+ dac_drive

* next stage
xnext vdd 0 outp outn vcm vrefn phi1 phi1e phi2 sampler2

* loop-gain probes at the OTA outputs
vprobe_p outp ota_outp dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
vprobe_n outn ota_outn dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* operating-point hold
* The summing nodes and the CMFB node see only capacitors and off switches, so .op alone has
* no answer for them. Gyrators of 1 TH close both loops at dc through level shifts that the
* control block takes from the clocked transient, and are open in every .ac and .noise run.
* Plain inductors that large leave the transient's matrix too ill-conditioned to take a step,
* so the gyrators are enabled only at dc and drop out 1 ps into the transient.
venable enable 0 dc 1 pwl(0 1 1p 0)
vshift_p outp hold_p dc 0.5
bspin_p 0 spin_p i = 1e-6*v(enable)*(v(hold_p) - v(sump))
cspin_p spin_p 0 1
rspin_p spin_p 0 1e12
bhold_p hold_p sump i = 1e-6*v(enable)*v(spin_p)
vshift_n outn hold_n dc 0.5
bspin_n 0 spin_n i = 1e-6*v(enable)*(v(hold_n) - v(sumn))
cspin_n spin_n 0 1
rspin_n spin_n 0 1e12
bhold_n hold_n sumn i = 1e-6*v(enable)*v(spin_n)
bsense cm_sense 0 v = 0.5*(v(outp) + v(outn)) - v(vcm) + v(vbcm)
vshift_cm cm_sense cm_hold dc 0
bspin_cm 0 spin_cm i = 1e-6*v(enable)*(v(cm_hold) - v(cmfb))
cspin_cm spin_cm 0 1
rspin_cm spin_cm 0 1e12
bhold_cm cm_hold cmfb i = 1e-6*v(enable)*v(spin_cm)

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(cmfb) v(cm_sense) v(vcm) v(vdd) v(vdd_ota) v(ota_inp) v(ota_outp) v(ota_outn) v(xota.tail)
save i(vprobe_p) i(vmeter) @m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]

* clocked transient
tran 2n $&stop
meas tran outp1 find v(outp) at=$&hold1
meas tran outn1 find v(outn) at=$&hold1
meas tran sump1 find v(sump) at=$&hold1
meas tran sumn1 find v(sumn) at=$&hold1
meas tran cmfb1 find v(cmfb) at=$&hold1
meas tran sense1 find v(cm_sense) at=$&hold1
meas tran outp2 find v(outp) at=$&hold2
meas tran outn2 find v(outn) at=$&hold2
meas tran sump2 find v(sump) at=$&hold2
meas tran sumn2 find v(sumn) at=$&hold2
meas tran cmfb2 find v(cmfb) at=$&hold2
meas tran sense2 find v(cm_sense) at=$&hold2
let drift = 1000*((outp2 - outn2) - (v(outp)[0] - v(outn)[0]))
echo "integrator output drift over the transient $&drift mV"

* level shifts for the hold
let shift = outp1 - sump1
set shift_p1 = "$&shift"
let shift = outn1 - sumn1
set shift_n1 = "$&shift"
let shift = sense1 - cmfb1
set shift_cm1 = "$&shift"
let shift = outp2 - sump2
set shift_p2 = "$&shift"
let shift = outn2 - sumn2
set shift_n2 = "$&shift"
let shift = sense2 - cmfb2
set shift_cm2 = "$&shift"

* phi1 held
* The clock sources come from the shared include, and their dc values hold a phase for .op,
* .ac and .noise.
alter vphi1 dc = $&supply
alter vphi1e dc = $&supply
alter vphi2 dc = 0
alter vphi2e dc = 0
alter vshift_p dc = $shift_p1
alter vshift_n dc = $shift_n1
alter vshift_cm dc = $shift_cm1
op
let value = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
set cm_mv1 = "$&value"
let value = 1000*(v(vdd_ota) - v(xota.tail) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
set headroom1 = "$&value"
let value = 1000*i(vmeter)*v(vdd)
set power1 = "$&value"

* differential loop, phi1
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter @vprobe_n[acphase] = 180
ac dec 20 10 1g
set voltage_run = $curplot
let value = db(abs((v(ota_outp)[0] - v(ota_outn)[0])/(v(ota_inp)[0] - v(sump)[0])))
set gain1 = "$&value"
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter @iprobe_n[acphase] = 180
ac dec 20 10 1g
* Tian's loop gain from the voltage and the current run
let loop = 1/(1/(2*({$voltage_run}.i(vprobe_p)*v(outp) - {$voltage_run}.v(outp)*i(vprobe_p)) + {$voltage_run}.v(outp) + i(vprobe_p)) - 1)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac dm1_fc when loop_mag=1 fall=1
meas ac dm1_phase find loop_phase when loop_mag=1 fall=1
let value = 180 + dm1_phase
set pm1 = "$&value"
let value = dm1_fc/1e6
set fc1 = "$&value"
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0

* common-mode loop, phi1
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter @vprobe_n[acphase] = 0
ac dec 20 10 1g
set voltage_run = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter @iprobe_n[acphase] = 0
ac dec 20 10 1g
* Tian's loop gain from the voltage and the current run
let loop = 1/(1/(2*({$voltage_run}.i(vprobe_p)*v(outp) - {$voltage_run}.v(outp)*i(vprobe_p)) + {$voltage_run}.v(outp) + i(vprobe_p)) - 1)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac cm1_fc when loop_mag=1 fall=1
meas ac cm1_phase find loop_phase when loop_mag=1 fall=1
let value = 180 + cm1_phase
set cm_pm1 = "$&value"
let value = cm1_fc/1e6
set cm_fc1 = "$&value"
let value = db(loop_mag[0])
set cm_gain1 = "$&value"
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
echo "phi1: gain $gain1 dB, crossover $fc1 MHz, margin $pm1 deg; common mode: loop gain $cm_gain1 dB, crossover $cm_fc1 MHz, margin $cm_pm1 deg, output $cm_mv1 mV off vcm"

* phi2 held
alter vphi2 dc = $&supply
alter vphi2e dc = $&supply
alter vphi1 dc = 0
alter vphi1e dc = 0
alter vshift_p dc = $shift_p2
alter vshift_n dc = $shift_n2
alter vshift_cm dc = $shift_cm2
op
let value = 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
set cm_mv2 = "$&value"
let value = 1000*(v(vdd_ota) - v(xota.tail) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
set headroom2 = "$&value"
let value = 1000*i(vmeter)*v(vdd)
set power2 = "$&value"

* differential loop, phi2
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter @vprobe_n[acphase] = 180
ac dec 20 10 1g
set voltage_run = $curplot
let value = db(abs((v(ota_outp)[0] - v(ota_outn)[0])/(v(ota_inp)[0] - v(sump)[0])))
set gain2 = "$&value"
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter @iprobe_n[acphase] = 180
ac dec 20 10 1g
* Tian's loop gain from the voltage and the current run
let loop = 1/(1/(2*({$voltage_run}.i(vprobe_p)*v(outp) - {$voltage_run}.v(outp)*i(vprobe_p)) + {$voltage_run}.v(outp) + i(vprobe_p)) - 1)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac dm2_fc when loop_mag=1 fall=1
meas ac dm2_phase find loop_phase when loop_mag=1 fall=1
let loop_db = db(loop_mag)
wrdata ota1_loop_gain.txt loop_db loop_phase
let value = 180 + dm2_phase
set pm2 = "$&value"
let value = dm2_fc/1e6
set fc2 = "$&value"
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0

* common-mode loop, phi2
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter @vprobe_n[acphase] = 0
ac dec 20 10 1g
set voltage_run = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter @iprobe_n[acphase] = 0
ac dec 20 10 1g
* Tian's loop gain from the voltage and the current run
let loop = 1/(1/(2*({$voltage_run}.i(vprobe_p)*v(outp) - {$voltage_run}.v(outp)*i(vprobe_p)) + {$voltage_run}.v(outp) + i(vprobe_p)) - 1)
let loop_mag = abs(loop)
let loop_phase = 180*cph(loop)/pi
meas ac cm2_fc when loop_mag=1 fall=1
meas ac cm2_phase find loop_phase when loop_mag=1 fall=1
let value = 180 + cm2_phase
set cm_pm2 = "$&value"
let value = cm2_fc/1e6
set cm_fc2 = "$&value"
let value = db(loop_mag[0])
set cm_gain2 = "$&value"
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
echo "phi2: gain $gain2 dB, crossover $fc2 MHz, margin $pm2 deg; common mode: loop gain $cm_gain2 dB, crossover $cm_fc2 MHz, margin $cm_pm2 deg, output $cm_mv2 mV off vcm"

* static gain over the output swing, phi2 held
* The differential level shift of the hold sets v1, and the inputs stay at vrefn. Levels from
* 0.84 V out find the swing for the model, and are kept out of gain_change. They reach 1.7 V
* because at the 5 kHz speed the gain can still be above 40 dB at 1.4 V.
set inverse0 = "0"
set gain_change = "0"
foreach level 0 0.27 -0.27 0.54 -0.54 0.84 -0.84 1.05 -1.05 1.26 -1.26 1.4 -1.4 1.55 -1.55 1.7 -1.7
  let shift = $shift_p2 + $level/2
  alter vshift_p dc = $&shift
  let shift = $shift_n2 - $level/2
  alter vshift_n dc = $&shift
  op
  let v1 = v(outp) - v(outn)
  set v1_level = "$&v1"
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter @vprobe_n[acphase] = 180
  ac lin 1 10 10
  let gain = abs((v(ota_outp) - v(ota_outn))/(v(ota_inp) - v(sump)))
  let gain_level_db = db(gain)
  echo "static gain $&gain_level_db dB at v1 = $v1_level V"
  let inverse = 1/gain
  let counted = (abs($level) gt 0) & (abs($level) lt 0.6)
  if $level eq 0
    set inverse0 = "$&inverse"
  end
  if counted
    let value = abs(inverse - $inverse0)
    if value gt $gain_change
      set gain_change = "$&value"
    end
  end
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
end

* noise at the modulator input, phi2 held
* ngspice's devices are silent in a transient, so both figures are .noise estimates around the
* held operating point. OTA1's input noise reaches the modulator input multiplied by
* (Cs1 + DAC1)/Cs1 = 2. Its white floor S is sampled at the end of phi2, so what lies out to the
* closed-loop noise bandwidth 1/(4 tau) folds into 0 to fs/2, and the band keeps 1/OSR of it.
* Flicker noise lies in the band already and is integrated there.
*   noise_thermal = 2 sqrt(S/(4 tau)/OSR), tau = 1/(2 pi fc), fc the phi2 loop crossover, OSR 64
*   noise_flicker = 2 sqrt(integral from 1 Hz to the band edge of (input density - S))
* S is the least input density from 100 kHz to 100 MHz, above the flicker corner.
alter vshift_p dc = $shift_p2
alter vshift_n dc = $shift_n2
alter vnoise acmag = 1
delete all
noise v(ota_outp, ota_outn) vnoise dec 10 100k 100meg
setplot previous
let value = vecmin(inoise_spectrum)
set floor = "$&value"
noise v(ota_outp, ota_outn) vnoise dec 10 1 $&band_edge
set band = "$&inoise_total"
alter vnoise acmag = 0
let tau = 1/(2*pi*$fc2*1e6)
let noise_thermal_uv = 1e6*2*sqrt($floor^2/(4*tau)/64)
let noise_flicker_uv = 1e6*2*sqrt($band^2 - $floor^2*($&band_edge - 1))
let floor_nv = 1e9*$floor
let band_uv = 1e6*$band
echo "OTA1 input: white floor $&floor_nv nV/rtHz, 1 Hz to the band edge unsampled $&band_uv uV rms, tau $&tau s"

* worse phase
let gain_db = $gain1
if $gain2 lt $gain1
  let gain_db = $gain2
end
let pm_deg = $pm1
if $pm2 lt $pm1
  let pm_deg = $pm2
end
let cm_pm_deg = $cm_pm1
if $cm_pm2 lt $cm_pm1
  let cm_pm_deg = $cm_pm2
end
let cm_error_mv = $cm_mv1
if abs($cm_mv2) gt abs($cm_mv1)
  let cm_error_mv = $cm_mv2
end
let tail_headroom_mv = $headroom1
if $headroom2 lt $headroom1
  let tail_headroom_mv = $headroom2
end
echo "OTA supply power $power2 mW"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_error_mv = $&cm_error_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "gain_change = $gain_change"
echo "noise_thermal_uv = $&noise_thermal_uv"
echo "noise_flicker_uv = $&noise_flicker_uv"
.endc

.end
