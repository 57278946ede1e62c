Design review
=============

The architecture was reviewed once before any design work, by reading and arithmetic, and fixed
where a failing case was shown. A second reading of the architecture and the specification later
added one case, and a reading of the first landed netlists beside track waveforms added cases 10
to 17. Each case below has its severity, the fix that went in (or the reason for none), the test
or run that covers it, and where that stands. Figures are from the whole sign-off run named in
the README's results, on the extracted int1_caps and the schematics of the other blocks, unless
a case names another run.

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
     - track at ff_cold at +50% prints vrefp - vrefn at the pins (vref_pins_mv). agree is
       not built yet.
     - Ladder part held. The references read 999.75 mV at the pins at ff_cold, so the
       ladder's 9.5 uA costs 0.025% FS. The agreement row is pending until the model exists.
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
     - The bench exists and reports. Referred to the modulator input (case 13) the noise is
       above its budget. The model is not built yet.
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
     - Held on the transistors. gain_change is at most 8.9e-5 (ss_hot). The model's part is
       pending until the model exists.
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
     - Held. Nominal errors are within 0.018 LSB at every corner and the shift for 50 mV is
       0.023 LSB at most (ss_cold). Over 30 fixed-seed samples at tt (mismatch of the
       comparators, OTA2, its CMFB and the bias) the thresholds lie within 0.136 to 0.201 LSB
       at 3 sigma, worst threshold 4, so the 0.15 LSB stretch row holds for threshold 2 only.
   * - 12
     - OTA2's ceiling keeps its pmos sources below vdd, and v2 reached 1.26 V differential at
       ss_cold with +75% of full scale. No bench measured OTA2's gain over its swing.
     - costs margin
     - ota2_loop holds v2 at 0, +-0.42 and +-0.84 V and prints the largest change of 1/A. A
       higher ceiling was tried and took headroom from the pmos sources, so it stays.
     - ota2_loop at every corner (row ota2_gain_change, at most 1.0e-3), and track prints
       v2's largest excursion (v2_peak_v).
     - Held. gain_change is at most 5.8e-4 (ss_hot), where the gain at +-0.84 V is 60.4 dB.
       The track run prints v2's largest excursion at every
       corner (README). At tt with +50% of full scale it is 0.49 V differential.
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
     - thresholds at ss_hot with OTA2 holding v2 (row comparator_decision prints when the
       last output is valid).
     - Held. The last output is valid 29 to 52 ns after phi1 (ss_hot slowest), well before
       the logic reads it at 184 ns. The first budget's 20 ns decision time assumed a latch
       that fires at once, and is replaced by this ordering.
   * - 16
     - A thresholds bench built on all of integrator2 adds about 250 devices a sample.
     - costs margin (CI time)
     - The bench carries OTA2, its CMFB, Ci2 and the bias alone, and tests all seven
       comparators in one run of seven cycles a bisection step.
     - CPU time of one sample at tt.
     - Open. One sample takes about 2.6 CPU minutes at tt
       (79 CPU minutes for 30), against the budget of 1, and it stands in the pending list.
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
