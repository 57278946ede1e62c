Design review
=============

The architecture was reviewed once before any design work, by reading and arithmetic, and fixed
where a failing case was shown. A second reading of the architecture and the specification later
added one case, and a reading of the first landed netlists beside track waveforms added cases 10
to 17. A reading of the signed-off design, its netlists, benches and model, added cases 18 to
26. A reading of the plan's 5 kHz speed and decimator before their design work added cases 27
to 31, and whole-modulator runs near full scale from the clock's start added case 32. Each case
below has its severity, the fix that went in (or the reason for none), the test
or run that covers it, and where that stands. Figures of cases 1 to 26 are from the clean-clone sign-off run of
commit 09e0641, except in cases 12 and 18, and those of the later cases from the run named in the
README's results, on the extracted int1_caps and the schematics of the other blocks, unless a
case names another run.

Severity is *blocks* when the modulator or a row cannot work as planned, *agreement* when a row
of the model's agreement would fail, and *costs margin* when a budget is optimistic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - OTA inputs at vcm (0.9 V). At ss_cold a pfet_01v8_lvt pair needs its threshold,
       overdrive and tail, more than the 0.81 V left below 1.71 V, and a pfet_01v8 pair is off
       at every corner.
     - blocks
     - The top plates are reset to vrefn (0.4 V) on phi1e, so the OTA inputs sit at 0.4 V,
       and the input pairs are pfet_01v8_lvt. The outputs stay at vcm.
     - ota1_loop and ota2_loop print the tail's vds - vdsat (tail_headroom_mv) beside
       gain_db at every corner, and settle runs at ss_cold.
     - Held. Tail headroom is 478 mV (OTA1) and 501 mV (OTA2) at ss_cold with 70.1 and
       68.0 dB of gain, and settle reads 104 ns at ss_cold.
   * - 2
     - Switches at 0.9 V. At ss_cold plain transmission gates are off near mid-rail, so the
       DAC reset, input sampling and CMFB stall.
     - blocks
     - LVT transmission gates sized for 1 kohm or less at ss_cold. The input switch varies by
       1.5 kohm at most over 0.4 to 1.4 V.
     - The switches bench sweeps every switch from 0.3 to 1.5 V at the four corners. settle
       and track run at ss_cold.
     - Held. The worst switch reads 0.77 kohm at ss_cold (the transmission gate near 0.9 V),
       and the input gate's spread there is 0.65 kohm.
   * - 3
     - The .ac loop benches have no DC operating point, because the summing nodes and the
       CMFB node touch only capacitors and off switches.
     - blocks
     - The operating point comes from a clocked transient and is held in the .ac analysis by
       bench-only elements that act at DC alone. Tian's probe breaks the differential and the
       common-mode loops.
     - ota1_loop and ota2_loop print the output common mode's distance from vcm
       (cm_error_mv).
     - Held. The output common mode lies within 9.3 mV of vcm at every corner. Plain large
       inductors stopped the transient at t = 0, so behavioural gyrators hold the point.
   * - 4
     - Start-up figure. With a 100 us ramp a good bias settles before the ramp ends, so the
       figure is negative, and a dead bias sits within 5% of its own picoamp final value.
     - blocks
     - settle_us is max(0, last exit from 5% of a forced copy's current less the end of the
       ramp), and no figure is printed when the current stays under half of that.
     - startup at the four corners and both ramps, and the planted fault bias_startup_open.
     - Held. See the results table of the README. The fault prints no figure, so the row
       fails with it.
   * - 5
     - Ladder current through the references' 10 ohm. 100 uA shrinks vrefp - vrefn by 2 mV
       and moves the +50% mean by 0.1% FS, which the model would not see.
     - agreement
     - A ladder of 100 kohm or more (10 uA at most) with about 2 pF on each used tap. The
       model will take vrefp - vrefn at the pins.
     - track at +50% prints vrefp - vrefn at the pins (vref_pins_mv) and hands it to the
       model for the agreement row.
     - Held. The references read 999.75 mV at the pins at ff_cold, so the ladder's 9.5 uA
       costs 0.025% FS, and the model agrees within 0.024% FS at every corner.
   * - 6
     - OTA1 settling at ss_hot. High poly cuts the bias's gm and high MIM adds load, so tau
       grows to about 20 ns and the 0.1% settling reaches 150 ns.
     - blocks
     - OTA1 is sized per side at ss_hot with caps high (tau 15 ns, 20 V/us). The settle
       stimulus is fixed (input at zero, all units to vrefp, a 0.25 V step). OTA1 may take
       0.50 mW.
     - settle at ss_hot and ss_cold, power at tt.
     - Held. settle reads 95.8 ns at ss_hot and 104 ns at ss_cold, and OTA1 draws 0.44 mW
       at tt.
   * - 7
     - CPU time. Eleven whole-modulator runs at 10 CPU minutes would take most of the CI's
       time before the threshold samples.
     - costs margin
     - Five CPU minutes a modulator run, power on 20 codes, thresholds by bisection in one
       run a sample, faults aimed at short block rows, and each bench's CPU time recorded.
     - The CPU time of every bench at tt, and the wall time of the whole CI.
     - Open. The track run takes 8.5 CPU minutes at tt (see case 17 and the CPU table in
       the README), and the item stands in the pending list.
   * - 8
     - SNDR budget about 2.5 dB optimistic. DAC kT/C left out, OTA1 noise referred with the
       wrong factor, and thresholds at 0.25 LSB cost about 6 dB.
     - costs margin
     - Budget recounted (85 dB at ss_hot), comparator sigma target 5 mV, and the model will
       also report its SNDR with every threshold at its limit.
     - .noise of OTA1 with its phi2 load, and the model at ss_hot with thresholds at the
       limit.
     - Held on the row. Referred to the modulator input (case 13) OTA1's noise is above its
       budget, and the model, which carries it, reads 83.3 dB at ss_hot on its lowest noise
       seed and 83.5 dB with every threshold at its limit.
   * - 9
     - OTA1's gain falls over its output swing, so the first integrator's leak x/A(v1) is
       not linear and makes third-order distortion near -72 dB while every row passes
       (60 dB at v1 = 0 and 54 dB at 0.4 V). The distortion budget allows 1/A to change by
       1.2e-4.
     - costs margin
     - ota1_loop measures the static gain with v1 held at 0, +-0.27 and +-0.54 V and prints
       the largest change of 1/A (gain_change). The model must use 1/A(v1), with a test
       sine below 6.6 kHz.
     - ota1_loop at every corner, row ota1_gain_change of the project's own configuration
       (at most 1.2e-4).
     - Held. gain_change is at most 8.9e-5 (ss_hot), and the model takes 1/A over the
       output level from ota1_loop's static gain lines on a 5.23 kHz sine.
   * - 10
     - integrator2_frame instantiated ota2 with ibias as a local net, and integrator2 added
       the real one, so an unbiased OTA2 copy loaded v2, the summing nodes, the CMFB node and
       vbcm in the modulator and in ota2_loop. A drawn integrator2 could not match it.
     - blocks
     - The copy is gone, as integrator1 has it.
     - ota2_loop and settle at every corner, track.
     - Held. OTA2's margins at tt went from 82 to 76 deg (differential) and from 85 to
       74 deg (common mode), with 75 and 72 deg at the worst corners.
   * - 11
     - The comparator's four input devices shared one tail, so away from the middle threshold
       it compared one side of v2 with one tap, and each threshold moved by about twice v2's
       common-mode error. At tt thresholds 1 to 3 and 5 to 7 moved 0.12 to 0.16 LSB for
       +10 mV and 0.24 to 0.27 LSB for -20 mV of input common mode, while v2's common mode is
       -68 to +36 mV off vcm during the decisions in track runs. The row, driven at exactly
       0.9 V through resistors, could not see it.
     - blocks
     - Each comparator takes its tap pair on two capacitors in phi2 and v2 on the same
       capacitors at the start of phi1, so a StrongARM latch sees (v2p - v2n) less the tap
       difference at a common mode that it sets itself. The thresholds bench drives the
       quantizer from OTA2, its CMFB and Ci2 holding v2 as in phi1, with all four phases.
     - thresholds at every corner (rows threshold1_nominal to threshold7_nominal and
       threshold_common_mode, at most 0.05 LSB for 50 mV), and the 30-sample run.
     - Held. Nominal errors are within 0.013 LSB at every corner and the shift for 50 mV
       either side of vcm is 0.0086 LSB at most (ss_cold, comparator_timing). Over 30
       fixed-seed samples at tt (mismatch of the comparators, OTA2, its CMFB and the bias)
       the 3-sigma bands lie within 0.126 to 0.202 LSB, worst threshold 4, so the 0.15 LSB
       stretch rows hold for thresholds 2 and 5 only.
   * - 12
     - OTA2's ceiling keeps its pmos sources below vdd, and v2 reached 1.26 V differential at
       ss_cold with +75% of full scale. No bench measured OTA2's gain over its swing.
     - costs margin
     - ota2_loop holds v2 at 0, +-0.42 and +-0.84 V and prints the largest change of 1/A. A
       higher ceiling alone took headroom from the pmos sources, and the output cascodes were
       later widened to a lower density instead.
     - ota2_loop at every corner and at the crossings (row ota2_gain_change, at most 1.0e-3),
       and track prints v2's largest excursion (v2_peak_v, an own row at 5 kHz).
     - Held. In the run named in the README's results gain_change is at most 3.1e-4 at 20 kHz
       (ss_hot, 63.9 dB at +-0.84 V) and 1.4e-4 at 5 kHz, and 8.3e-4 at the fast hot crossing
       (Crossings page). With +50% of full scale v2 reaches 0.54 V at tt and 0.59 V at worst
       (5 kHz, ss_cold).
   * - 13
     - ota1_loop's noise figure was referred to the OTA input. At the modulator input it is
       doubled by (Cs1 + DAC1)/Cs1, and OTA1's thermal noise is aliased from its closed-loop
       bandwidth into the band.
     - costs margin (model optimistic)
     - ota1_loop prints the in-band noise at the modulator input, thermal and flicker apart,
       as a .noise estimate with its formula in the deck.
     - ota1_loop at every corner.
     - Found over budget. Thermal 20.6 to 26.9 uV and flicker 21.9 to 25.9 uV on the
       extracted array, against about 15 uV for the thermal budget (91.5 dB below a -2 dBFS
       sine). The model will carry these figures, and OTA1 is not redesigned yet.
   * - 14
     - With v2 still connected when a StrongARM fires, its channel charge comes through the
       sampling capacitors from v2 within a nanosecond and moves the outer thresholds outward
       by 0.3 to 0.9 LSB.
     - blocks
     - Each comparator opens its own v2 switches from a delay of phi1 made inside it, a few
       ns before its latch fires.
     - thresholds at tt, errors must not fan out with m.
     - Held. The nominal errors at tt do not grow with m (see case 11).
   * - 15
     - Charge sharing with the 14 plates at the start of phi1 moves v2 by up to a fifth of
       itself, and OTA2 restores it with a time constant near 7 ns.
     - costs margin
     - The v2 switches open no earlier than about 25 ns after phi1 rises, and the latch fires
       after them.
     - comparator_timing at every corner with OTA2 holding v2 (rows comparator_open and
       comparator_decision).
     - Held. The v2 switches open 27.6 ns after phi1 at the earliest (ff_cold), and the
       last output is valid 38.9 to 67.9 ns after phi1 (ss_hot slowest), well before
       the logic reads it at 184 ns. The first budget's 20 ns decision time assumed a latch
       that fires at once, and is replaced by this ordering.
   * - 16
     - A thresholds bench built on all of integrator2 adds about 250 devices a sample.
     - costs margin (CI time)
     - The bench carries OTA2, its CMFB, Ci2 and the bias alone, and tests all seven
       comparators in one run of seven cycles a bisection step.
     - CPU time of one sample at tt.
     - Held. With the timing runs moved to comparator_timing (case 26), one sample runs the
       six bisection transients alone and takes 1.4 CPU minutes at tt, within the plan's
       1.4 minutes.
   * - 17
     - The track run took 18 to 22 CPU minutes at tt, with 1020 MOSFETs (427 in the
       comparators, 336 in the DAC switches and gating) and a third of its time points in
       the comparators' decision window.
     - costs margin (CI time)
     - A comparator of 35 devices, one DAC gate pair shared by both integrators' units of a
       select and side, and the dead OTA2 copy removed, so the modulator has 665 MOSFETs.
     - CPU time of each bench at tt.
     - Partly held. The track run at tt with +50% takes
       8.5 CPU minutes (7.5 to 10.1 over the six runs of CI), under our target of 10 at tt
       and still over the budget of 5, so it stands in the pending list.
   * - 18
     - Inside each comparator the v2 switches opened only 2.6 ns (ss, -40 C, passives low) and
       3.5 ns (ss_cold) before the latch fired, against 7.2 ns at tt. The order rested on two
       gate thresholds on one RC ramp of about 15 mV/ns, and 10 mV of mismatch between them
       is 0.6 ns sigma, while the 30 samples ran at tt only. A flipped order puts the latch's
       kick on v2 under the comparators still deciding.
     - costs margin
     - The fire inverter's nfet is 6 um long instead of 2 um, which raises its threshold and
       slows its output, and the delay resistor is 290 um instead of 240 um, so the switches
       still open after OTA2 has restored v2 at ff_cold.
     - comparator_timing at every corner prints open_ns and gap_ns, the smallest over the
       comparators (own rows comparator_open, at least 25 ns, and comparator_gap, at least
       3 ns). 30 mismatch samples at ss_cold once, outside CI (make timing-samples).
     - Held. In the run named in the README's results the smallest gap is 9.6 ns (ff_cold),
       the earliest opening 27.7 ns (ff_cold), and the last output is valid 68.2 ns after phi1
       at worst (ss_hot). At the crossings (Crossings page, run on commit 3a3fb5e, before the
       comparators held their taps through phi1's low phase) the gap is 9.1 ns at worst (ss,
       -40 C, passives low) and the earliest opening 29.5 ns (ff, 1.71 V, 85 C). Over 30
       mismatch samples at ss_cold (make timing-samples on the tree of commit 9e815c2) the
       smallest gap was 9.9 ns and the earliest opening 41.0 ns.
   * - 19
     - Threshold errors were taken against the taps as sampled, so the ladder's own errors
       (tap kick left at the end of phi2, poly mismatch) reached neither the figure nor the
       model.
     - costs margin (model optimistic by up to 0.02 LSB)
     - thresholds also prints each threshold against m (vrefp - vrefn)/7 at the pins
       (ideal_error1_lsb to ideal_error7_lsb), and the model takes those. The locked rows
       keep the taps.
     - thresholds at every corner, model.
     - Held. Against the ideal ladder the nominal thresholds read within
       0.0101 LSB at every corner, with the sign of a small ladder gain error (about
       +0.01 LSB below the middle threshold and -0.01 LSB above it). Over 30 samples at tt
       (signoff sim on the tree of commit 9e815c2) their 3-sigma bands lie within 0.202 LSB,
       as against the taps.
   * - 20
     - The bisection read the comparators at 185.5 ns, after the logic registers at
       184.3 ns, and the comparator outputs carried no load in the modulator's fixture.
     - costs margin
     - thresholds and comparator_timing read at 184.3 ns, and the fixture puts 3 fF on each
       comparator output, as the thresholds bench does.
     - thresholds, comparator_timing and track at every corner.
     - Held. The nominal thresholds did not move at the fourth decimal, and the track run at
       tt with +50% reads the same -0.0243% FS as before.
   * - 21
     - The stretch SNDR rested on one noise seed, while seeds 1 to 8 move the peak by about
       0.4 dB sigma.
     - costs margin (a stretch claim not shown)
     - The model runs 8 fixed noise seeds over its 12 levels, and sndr_peak_db is the lowest
       seed's peak, with the mean, sigma and highest beside it.
     - model at every corner.
     - Held on the row, missed on the stretch. The lowest seed's peak is
       83.31 dB at ss_hot (seed 3, mean 84.02, sigma 0.42, highest 84.49 dB) and 83.73 dB at
       tt, so the 84 dB stretch is missed there and stays printed as a miss. ss_cold reads
       85.13 dB and ff_cold 84.39 dB.
   * - 22
     - The agreement figure moves in steps of (2/7)/2352 = 0.0121% FS, one code of the
       triangle window, so a model with infinite OTA gain, or with the gain error's sign
       flipped, still reads zero or one step.
     - costs margin (the row checks the capacitor ratio and the references, not the model)
     - At +50% the track bench prints the agreement in window steps as well, and replays the
       transistors' own cycles through the model's integrators: each cycle starts from the
       transistor run's v1 and v2 in phi1 and predicts the next pair.
     - track at +50% at every corner (agreement_pct, agreement_steps, replay_v1_mean_mv,
       replay_v1_rms_mv, replay_v2_mean_mv, replay_v2_rms_mv).
     - Held. The agreement is one or two window steps at every corner
       (0.0121 to 0.0243% FS). The one-step replay errors are 0.034 to 0.055 mV mean and
       0.072 to 0.095 mV rms on v1, and 0.066 to 0.117 mV mean and 0.071 to 0.118 mV rms on
       v2, against steps of 18 to 54 mV on v1 and up to about 0.2 V on v2 a cycle.
   * - 23
     - The model's noise and integrator code had no known-answer test. With the root of OSR
       dropped from the white-noise level the peak rose by almost 3 dB and every test passed,
       and the ideal-loop test accepted 93.5 +- 2.5 dB.
     - costs margin (a factor of 2 goes unseen)
     - Known-answer tests: white noise through the ideal loop against its analytic SNR, one
       integration step with a constant 1/A against the charge balance, settling against
       its closed form, the unit draw's spread of 3 sigma over the root of 2n, the kT/C
       level, and the ideal loop pinned within 0.5 dB.
     - tests/test_model_answers.py and tests/test_model.py.
     - Held. Each slip was applied to a copy and failed its test: the root of OSR dropped,
       2kT for 4kT, the node error's sign or its old-output term, the slewing time without
       its tau, the kick dropped, the root of n for the root of 2n, and an LSB of vref/8.
   * - 24
     - Without SIGNOFF_TEMP the model took 27 C, 0.77 dB of kT/C short at 85 C.
     - costs margin
     - The model bench stops when the temperature is missing.
     - tests/test_model.py.
     - Held.
   * - 25
     - The thresholds bench held v2 about 38 mV below vcm in phi1, so its common-mode shift
       compared -38 with -88 mV, beyond the loop's -68 mV.
     - costs margin
     - comparator_timing reads v2's common mode in its first bisection run and cancels it in
       the later runs, then moves it 50 mV below and 50 mV above vcm. Without mismatch the
       offset was only 2 to 19 mV, and over 30 samples at ss_cold it spans -67 to +22 mV,
       which is where the recorded figure came from.
     - comparator_timing at every corner (row threshold_common_mode, at most 0.05 LSB).
     - Held. The nominal common mode sits within 0.006 mV of vcm, and the shifted
       runs at -50.02 to -49.98 mV and +49.94 to +50.07 mV. The largest shift is 0.0086 LSB
       (ss_cold), at the bisection's resolution of 0.0078 LSB, and at most 0.024 LSB over the
       30 samples at ss_cold.
   * - 26
     - The whole sign-off took 309 to 337 CPU minutes (47 to 55 minutes on 8 cores). The
       agree bench repeated a whole-modulator run at every corner, every thresholds sample
       also ran the decision-time and common-mode runs, and the model ran 26 records in
       Icarus at every corner and again under the planted fault.
     - costs margin (CI time)
     - The agreement moved into track at +50%, thresholds split from comparator_timing, and
       the model runs in Verilator, which gives the same codes as Icarus.
     - CPU and wall time of the whole clean-clone CI run.
     - Partly held. The clean-clone CI run of commit 3a632da took 28.9 minutes on 8 cores
       and 187 CPU minutes, build and tests included, against 30 minutes and 200, and the run
       of commit 09e0641, with the same benches and figures, 31.2 minutes and 204 CPU
       minutes. Every locked row, corner, sample and fault ran, with 32768-code records and
       12 input levels in the model. Down from 309 to 337 CPU minutes, it stands in the
       pending list while a run can still miss the aim.
   * - 27
     - At the 5 kHz speed, nominal thresholds within 0.25 LSB cannot catch a slip of that
       speed alone. A comparator delay only twice as long opens the v2 switches at 50 ns at
       ss_hot against OTA2's 18 ns time constant, leaves 13 mV on v2 at +-0.43 V, and puts
       thresholds 1 and 7 at -0.283 and +0.270 LSB at 3 sigma.
     - blocks
     - lp switches a 740 fF capacitor onto each comparator's delay node, so the v2 switches
       open about 120 ns after phi1 at tt. The 5 kHz thresholds are held within 0.04 LSB
       without mismatch at every corner.
     - thresholds and comparator_timing at every corner at both speeds (own row
       comparator_open, at least 90 ns at 5 kHz and 25 ns at 20 kHz), the crossings at both
       speeds, and 30 mismatch samples at tt with lp high (make threshold-samples-5k).
     - Held. At 5 kHz the nominal thresholds read within 0.026 LSB at every corner (threshold
       7, ff_cold). The v2 switches open 97.4 to 146.8 ns after phi1 (120.6 ns at tt) and the
       latch fires at least 29.3 ns after them, and at the crossings the earliest opening is
       103.4 ns and the smallest gap 19.7 ns. Over 30 mismatch samples at tt with lp high, run
       on commit 3a3fb5e before the comparators held their taps through phi1's low phase, the
       3-sigma bands lie within 0.142 to 0.173 LSB.
   * - 28
     - A data_valid that rises when the word changes never fires at a DC input, because the
       code pattern's period divides 64 and almost every word equals the one before.
     - blocks (the host gets no words)
     - data_valid marks every loaded word, once every 64 codes.
     - the decimator bench, with constant and alternating code patterns.
     - Open. The decimator is not built yet (pending list).
   * - 29
     - The 5 kHz power budget added up to 0.266 mW against its 0.25 mW row, with the bias core
       at full current.
     - costs margin
     - The bias core runs at a quarter of its current too, and the logic's power comes from the
       flow's report at the 640 kHz clock.
     - power at tt at the 5 kHz speed (rows power and power_stretch).
     - Held. 0.188 mW at tt, of which 0.180 mW is analog and 0.0075 mW logic, within the
       0.25 mW row and the 0.2 mW stretch.
   * - 30
     - Moving the agreement row's figure from the agree bench to track revises a locked row.
     - none
     - Kept. Its limit, corners and meaning are unchanged, and because benches share no
       results only one bench can print both figures of the same transistor run.
     - the lock, compared by the sign-off.
     - Held.
   * - 31
     - Both speeds cost 200 + 120 CPU minutes, which cannot give 30 minutes on 8 cores, and
       the 5 kHz configuration had little room for transients four times as long.
     - costs margin (CI time)
     - Both changes of speed run in one transient (speed_change), and the budget for both
       speeds with int1_caps is 360 CPU minutes and 55 minutes on 8 cores.
     - CPU and wall time of the whole clean-clone CI run, and of each bench.
     - Missed by about 10% in wall time and 4% in CPU. The clean-clone CI run of commit
       19b6b61, one configuration after the other, took 60.1 minutes on 8 cores and 375 CPU
       minutes, against 55 minutes and 360 (pending list). The configurations side by side
       kept 18 to 28 processes on the cores and were slower, so they run one after the other.
   * - 32
     - In the first phi1 after the clock starts, the comparators' capacitors have never sampled
       their taps, so the first code is 0 whatever the input. v2 then jumps to about +1 V, and
       near full scale the loop overloads for a few tens of codes.
     - costs margin (the first words after start-up are overloaded)
     - The comparators' tap switches now close whenever phi1 is low, so the plates hold their
       taps from power-up and the first decision has its threshold. The datasheet is still to
       state how many codes the loop needs after the clock starts near full scale of either
       sign, with the decimator's first valid word.
     - the track runs from the clock's start (own row v2_swing at the 5 kHz speed, at most
       0.84 V with +50% of full scale), and a transistor run near full scale of either sign,
       outside CI.
     - Partly held. The first code after power-up now follows the input. At 5 kHz and ss_cold
       with +50% the codes start 2 3 7 7 6 3 instead of 0 3 7 7 7 7, and v2 peaks at 0.589 V
       instead of 0.942 V. The run near full scale from the clock's start, and the datasheet's
       statement of the first valid word, come with the decimator.

