Design review
=============

The plan was reviewed once before any design work, by reading and arithmetic, and fixed where
a failing case was shown. A second reading of the plan and the specification later added one
case. Each case below has its severity, the fix that went in (or the reason for none), the
test or run that covers it, and where that stands. Figures are from the schematic, in the whole
sign-off run named in the README's results.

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
     - Open. The track run takes far more than five CPU minutes (see the CPU table in the
       README), and the item stands in the pending list.
   * - 8
     - SNDR budget about 2.5 dB optimistic. DAC kT/C left out, OTA1 noise referred with the
       wrong factor, and thresholds at 0.25 LSB cost about 6 dB.
     - costs margin
     - Budget recounted (85 dB at ss_hot), comparator sigma target 5 mV, and the model will
       also report its SNDR with every threshold at its limit.
     - .noise of OTA1 with its phi2 load, and the model at ss_hot with thresholds at the
       limit.
     - The bench exists and reports. ota1_loop prints noise_uv, 11 to 13 uV in the band
       (a .noise estimate, mostly flicker). The model is not built yet.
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
