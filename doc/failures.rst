Design failures
===============

Each failure met while building the modulator, with its cause and the fix that went in.

Bias
----

Start-up device aborted the slow hot corner
   The start-up pull-up (xms1) first had w = 0.42 and l = 20. That size falls in a pfet_01v8
   model bin whose ss parameters stop ngspice at 85 C. We widened it to w = 0.6, which lands in
   a bin that simulates at every corner and still gives about 0.5 uA.

False start-up time from integration ringing
   With ngspice's default trapezoidal integration the start-up bench read 4.6 us at tt, because
   the bias current rang around its final value after the supply ramp. The bench now runs with
   gear integration, and the ringing and the false figure are gone (0.13 us at tt).

Bias current too low with a 28 um resistor
   The first res_high_po leg was 28 um long and gave 8.2 uA instead of 10 uA. We cut it to 25 um.

OTAs and common-mode feedback
-----------------------------

Whole folding sinks on the common-mode node
   The first OTAs put both folding sinks on the CMFB node, about 4 pF of gate against two
   50 fF sense capacitors. The sensing was cut 40 times, so switch charge moved the phi1 output
   common mode by 165 mV. Four fifths of each sink now sit on vbcm and one fifth (the trim
   devices) on the CMFB node.

CMFB built from the integrator's transmission gates
   The 10 um gates' channel charge on 50 fF moved the common mode by about 100 mV. The CMFB
   now has its own 0.5 um LVT gates, and its capacitors grew to 150 fF, which took the phi1
   common-mode shift at ff_cold from 18 mV to under 10 mV.

Replica branch off by up to 12%
   The replica sink was 10% narrow, its source saw 1.13 V of vsd against 0.24 V in the signal
   branch, and its single narrow devices were 5% off in current. Together they set the output
   common mode up to 47 mV away from vcm. The replica now copies one finger of each device it
   stands for, and has its own pmos cascode.

Multi-finger trims and model binning
   With signoff's HSPICE-compatible mode, an nf=11 trim device carried 7% more current a finger
   than its single-finger replica. The trims are written as repeated single-finger instances.

A second stable state
   The replica's cascode bias came from a sink gated by vbcm, a loop that can rest with vbcm at
   ground. The operating point of OTA2 found it at ss_hot (2.9 dB of gain). That sink now has
   its own mirror from ibias.

Tail current above twice a branch
   At 0.8 V of vsd the tail ran 2% above twice the source current and shifted the output common
   mode by 5 to 10 mV. The tail is 1.8% narrower.

Sink flicker noise
   OTA1's sinks near weak inversion had 2.3 times the input pair's gm and dominated the noise at
   20 uV in the band. Sinks at l = 5 and trims at l = 2 bring it to 11 to 13 uV.

OTA2 bandwidth after the larger CMFB capacitors
   They pulled OTA2's bandwidth at ss_hot to about 31 MHz. Its core current went up 17%.

A second OTA2 inside the frame
   integrator2_frame instantiated ota2 with ibias as a local net, and integrator2 added the
   real one, so an unbiased copy loaded v2, the summing nodes, the CMFB node and vbcm. The copy
   is gone. OTA2's phase margins at tt fell from 82 to 76 deg (differential) and from 85 to
   74 deg (common mode) with it, both still met.

A higher ceiling for OTA2
   Widening OTA2's ceiling device from w = 4 to w = 6 raised the pmos cascode's margin by
   37 mV but took 40 mV from the pmos sources, which then ran 60 mV above saturation at
   ss_cold. Mid-swing gain fell about 1 dB at ss_hot and ss_cold and the gain at +-0.84 V did
   not improve, so the ceiling stayed at w = 4. When the cascodes were later widened (below),
   the diode that biases the pmos cascodes was widened with them and the ceiling went to
   w = 8, which keeps the pmos sources about 0.22 V below vdd at tt.

OTA2's gain over its swing at the fast hot crossing
   At ff, 1.71 V and 85 C with the passives low, OTA2's gain fell to 50.9 dB at +-0.84 V and
   its 1/A changed by 2.4e-3 over the swing, against our 1.0e-3, while OTA1's changed by
   2.7e-4 against 1.2e-4. The output cascodes ran at gm/Id near 14 and lost saturation at the
   ends of the swing. They now run at a lower density (nmos l = 0.7 instead of 1, about three
   times as wide, and pmos twice as wide), with the replicas and bias diodes at the same
   densities and the folding sinks longer at the same W/L. The first integrator settles 0.01 to
   0.5 ns more slowly at 20 kHz.

OTA1 noise above its budget
   Referred to the modulator input, OTA1's thermal noise reads 21 to 27 uV in the band and
   its flicker noise 22 to 26 uV (.noise estimate), against about 15 uV for the thermal
   budget of 91.5 dB below a -2 dBFS sine. The folding sinks carry about 57% of the output
   noise power at 5 MHz. OTA1 is not redesigned yet, and the model will carry these figures.

Switches
--------

Transmission gate at mid-rail
   The first gate peaked at 1.45 kohm near 0.95 V at ss_cold, where the nfet is nearly off from
   body effect and the 10 um LVT pfet was too weak. The pfet went to 24 um and the nfet to 8 um,
   for 0.77 kohm at most.

DAC reset to vcm
   The DAC unit's 5 um reset devices peaked at 3.0 kohm at ss_cold. They now match the
   transmission gate.

Diffusion areas of the vrefp switch
   The four-finger pfet had the drain area of one strip. Corrected.

Shared DAC gates slower at twice the size
   With both integrators' reference switches and 20 fF of wire on each gate, gating devices
   twice those of a one-unit gate switched 225 and 240 ps after phi2, against 152 and 163 ps
   before. Three times the devices and a 24/12 um phi2 inverter give 131 and 144 ps.

Quantizer
---------

StrongARM with almost no input gain
   The first cut was a StrongARM. Its strong tail collapsed both drains in about 0.5 ns, before
   the input pairs could build a difference. The comparator is now a double-tail design with a
   weak first-stage tail and 45 fF on each drain.

Kickback from seven comparators
   When the input devices turned on, their channel charge pulled v2 down by 50 to 100 mV
   through the second OTA's output resistance. The comparators far from threshold decided first
   and their kick landed on the one still deciding, so the outer thresholds sat at 1 LSB. The
   first stage's drains are now released about 15 ns after phi1 rises (70 kohm of poly into
   150 fF), once v2 has recovered.

Ladder taps that remember the last decision
   With 2 pF on each tap and about 120 kohm of ladder, a tap takes over 100 ns to recover from a
   kick. The first and later cycles disagreed by up to 0.15 LSB. Once a decision is made, the
   comparator now stops its first stage and precharges it, which returns the charge within a
   few ns, and the thresholds bench reads the second cycle.

Unequal load on the decision nodes
   The SR latch loaded the two decision nodes by its stored state, an offset of 9.4 mV at tt.
   Inverters now sit between the latch nodes and the SR latch.

Set and reset together
   Both latch outputs could rise at once and set and reset the SR latch together, which gave
   wrong decisions that moved with the time step. A stronger nmos cross pair, skewed set and
   reset inverters and a slower done path fixed it.

Latch current while waiting for release
   The latch drew current during the release wait and the quantizer took 63 uW. The latch is
   enabled only when the first stage is released, for 30 uW.

Comparator offset
   With 5 um2 input devices the comparators' offset sigma was about 12 mV, and thresholds 1, 3
   and 5 read 0.264, 0.261 and 0.253 LSB at 3 sigma over 30 samples at tt (limit 0.25). The
   four input devices are now 10 um2 each (two 5 um fingers, so the model bin is the same), and
   the worst threshold reads 0.229 LSB. The delayed release absorbs the larger kick.

Ladder current at ff_cold
   33 um segments drew 10.86 uA at ff_cold. The segments are 38 um long, for 9.5 uA.

Bench results lost between runs
   Each tran opens a new plot, so a measure taken before it was gone when the decision time was
   computed, and decision_ns printed 6e9. Results are copied into vectors of the constant plot.

Thresholds that followed v2's common mode
   The double-tail comparator put a signal pair and a reference pair on one tail. Away from the
   middle threshold one device of each pair was off, so the comparator compared one side of v2
   with one tap and each threshold moved by about twice v2's common-mode error: 0.24 to
   0.27 LSB for -20 mV at tt, while the comparators' own kick moved v2's common mode by -68 to
   +36 mV in the loop. The thresholds bench drove the quantizer at exactly 0.9 V and could not
   see it. Each comparator now takes its taps and v2 on capacitors in front of a StrongARM
   latch, and the bench drives it from OTA2 holding v2. The shift for 50 mV is 0.023 LSB at
   most.

Floating gates dragged by the latch's common node
   With the comparator's gates reset to vrefp, the pair's common node floated up to 1.0 to
   1.65 V and fell to ground when the latch fired, pulling both gates down by 0.4 to 0.7 V. The
   device that turned on first took more of that charge, so decisions were not monotonic (a
   +36 mV input read low, and errors reached 0.49 LSB at ff_cold). The gates are now reset to
   vrefn with the pair off and lifted by 15 fF boost capacitors driven from the fire edge.

Plates pulled to ground
   With 20 fF between the plates alone, the same drop carried the lower plate to about 10 mV,
   where its off LVT switch leaked, and 50 mV of common mode moved the thresholds 0.117 LSB.
   Each plate now has 40 fF to vss.

Switch charge that did not cancel
   The tap switches first opened after the gates were let go, so their charge was lost while
   the v2 switch's stayed, about 5 mV at m = +-3. The tap switches were made to open before
   the gates are let go. They now turn off on the same edge as the gate reset, earlier in it by
   their source levels, an order argued from the devices and not probed; the nominal
   thresholds stay within 0.026 LSB of their taps at every corner at both speeds.

Latch regenerating the wrong way
   Fast drain edges coupled into the opposite latch node through the cross nfets' gates, and
   inputs of tens of millivolts decided wrongly. A 5 fF capacitor on each latch node and a
   weaker tail mend it.

v2 switches opened too early
   At 16 ns after phi1 the charge-sharing step was still 16 mV off at m = +-3 (0.11 LSB). The
   delay now opens them 30.6 ns after phi1 at tt.

One threshold for the v2 switch and the fire edge
   Both first switched near 0.95 V on the delay's ramp. They switch near 0.75 V and 1 V now,
   about 7 ns apart.

Latch firing 2.6 ns after the v2 switches at cold ss
   The fire inverter's threshold on the delay's ramp drops from 0.78 V at tt to 0.68 V at ss
   and -40 C, while the v2 switch gate's stays near 0.63 V. Only 40 to 50 mV lay between them,
   so the latch fired 2.6 ns (ss, -40 C, passives low) and 3.5 ns (ss_cold) after the v2
   switches opened. The fire inverter's nfet went from 2 um to 6 um long, which raises its
   threshold and slows its output, and the gap is now 9.1 ns at worst. A fire inverter of
   0.35 um pfet and 8 um nfet gave 11.6 to 30 ns but fired only 70 ns after phi1 at ss_hot, and
   was not taken.

v2 switches opening early at ff_cold
   The same delay opened the v2 switches 23.4 ns after phi1 at ff_cold, inside OTA2's recovery
   from the charge sharing. The delay resistor went from 240 um to 290 um, and the earliest
   opening is now 27.6 ns.

Common mode of the timing bench
   The thresholds bench was recorded with v2 38 mV below vcm in phi1, so its common-mode shift
   compared -38 with -88 mV. Without mismatch v2 sits only 2 to 19 mV off vcm, and over 30
   mismatch samples at ss_cold its offset spans -67 to +22 mV, which is where the figure came
   from. Releasing the CMFB node's precharge over 60 ns and precharging it through a small
   nswitch left the settled offset alone. comparator_timing now reads the common mode in its
   first bisection run and cancels it in the later runs, so the nominal sits within 1 mV of
   vcm and the shifted runs 50 mV below and above it.

Start-up overload at 5 kHz
   The plates were charged to their taps only in phi2, and the clock starts with phi1, so the
   first decision had no threshold and read 0 whatever the input. At +50% that code wound up
   both integrators, whose outputs also start near ground because the CMFB nodes float in the
   operating point. In the next phi1 OTA2 at a quarter of its current was still recovering from
   the plates' charge sharing when the v2 switches opened, and read 3 for 0.73 V. Four codes of
   7 followed, and v2 reached 0.94 V at cycle 5.5 at ss_cold, inside the v2_swing window. The
   tap switches now close whenever phi1 is low, so the plates hold their taps from power-up.
   The codes at ss_cold start 2 3 7 7 6 3 and the peak is 0.59 V.

Layout
------

Tracks over the other side's top plates
   The first array ran both top-plate tracks on m5 over every column, so each plate had the
   other side's track above it. That gave 146 fF between topp and topn and 292 fF between sump
   and sumn, and the settling at tt went from 72 to 91 ns. The tracks now run in the gaps
   between columns, for 50 and 87 fF and 84 ns.

Strap slips that the bench cannot see
   A DAC unit's charge depends only on its capacitance to the top-plate nets, and the m2
   straps sit under the m3 bottom plates. A strap moved half a row on the same layers read
   0.012%, and a 1 um m3 strap along the row gap 0.12%. The planted fault therefore draws the
   strap on m4 beside the unit's top plate, which reads 0.33 to 0.42%.

Notch in the first fault patch
   The displaced strap's m3 tab left a notch under 0.3 um at the plate's corner (m3.1). The
   tab now overlaps the corner.

MIM units larger after extraction
   Magic's extraction adds about 11.6 fF a unit between the top plate's m4 and the bottom
   plate's m3, because its m4-over-m3 overlap capacitance does not take the MIM layer as a
   shield. Every unit comes out 4.6% larger than in the schematic (261.6 fC against 250.0 fC a
   DAC unit at tt). Ratios and matching are unaffected, but the load is pessimistic, and the
   settling at ss_cold reads 117.5 ns extracted against 104 ns on the schematic.

Magic exits 0 after an error
   A bad command prints a message and the script goes on, and a Tcl error stops the script
   with exit status 0. The script catches its own errors, and the make rule deletes the old
   GDS and checks that a new one was written.

Generator's bounding box
   The cap_mim_m3_1 cell's fixed bounding box stops at the capacitor's edge and leaves out the
   contact column, so units are placed by their origin, not by their box.

Schematic-only cells in the array's configuration
   Listing dac_switch and nswitch as cells without a layout kept dac_unit_match open with
   "has no layout yet". They come in as plain includes of that configuration.

Simulation time
---------------

A third of the modulator in DAC gating
   Each DAC unit first made its own phase and select inverses, 18 devices a unit and a third of
   the modulator's devices. The units now take phi1b and phi2b from their integrator and make
   the low-side gate as a NOR of select and phi2b, 12 devices a unit.

Track run over its CPU budget
   The whole-modulator track run takes 18 to 25 CPU minutes at tt against the budget of 5, and it
   stays in the pending list. Three attempts are recorded. Sharing the DAC gating (above) cut a
   third of the devices. Letting the transient step up to 10 ns instead of 0.2 ns cut the time
   points of the quiet parts of each cycle, about a third of the time in a 2 us run. Solver
   options (trtol, itl4, gear integration, KLU against the sparse solver, looser vntol and
   abstol) changed nothing, and a looser reltol was not taken because the DC mean needs the
   charge accuracy. A run spends about 20 s on subcircuit expansion, then about 370 time points
   a cycle with five Newton iterations each. Most points sit at the clock edges and at the
   comparators' decisions, and the double-tail comparator raised the device count again.
   A fourth attempt took the modulator from 1020 to 665 MOSFETs (a 35-device comparator, one
   DAC gate pair shared by both integrators, the dead OTA2 copy removed), and the track run now
   takes 8.5 CPU minutes at tt. That meets our target of 10 but not the budget of 5, so the item
   stays in the pending list.

Model and its benches
---------------------

Slew read from the DAC's kick
   The settle bench's first slew figure read 838 V/us, the first nanosecond of phi2, where the
   DAC plates switch faster than OTA1 answers and v1 jumps through Ci1 the wrong way by about
   1.4 steps. The slew is now read after that jump's peak (39 V/us at tt), and the jump is its
   own figure (kick_ratio), which the model applies before slewing.

Planted half capacitor that floated
   The first version of the half-integrating-capacitor fault left out the stubs of half the
   integrating units, so their top plates floated. The benches' operating points then failed
   on a singular matrix, ota1_loop could not set v1, and the model bench stopped with no figure,
   which counts as no catch. The fault now shorts those units onto their own bottom-plate strap,
   and every node keeps a path at DC.

Loop spurs read as an off-bin signal
   The SNDR routine first judged coherence from the bins just outside the signal's lobe. With
   the half capacitor planted, the loop makes tones beside the signal, and the routine refused
   the stream as off its bin. It now judges the balance of the lobe's two side bins, which a
   sine off its bin tips by about 1.5 times the offset of bin k's power and a separate tone
   leaves alone.

Model's first edge at time 0
   Moved to Verilator, the model gave other codes than Icarus from the first one on. The bench
   raised the clock at time 0, and the two simulators order that edge differently against the
   loop's always blocks. The first edge now comes 1 ns later, and both give the same codes.

Sine phase in one long expression
   With the first edge moved, the codes agreed but the traced input differed in its last bits
   (1e-14 V, and up to 5e-12 V on v2). Verilator takes signal_bin * n as an integer product and
   treats the negative remainder of the settling cycles as unsigned inside the real expression.
   The bench now reduces the phase to a whole index from 0 to record - 1 in a variable of its
   own, and the traces agree to the last digit.

Comment read as a pragma
   A comment that began with the simulator's name stopped Verilator's build (BADVLTPRAGMA). It
   was reworded.

Parameters missing without a word
   The model's loader checked only the OTA gain tables, so a parameter file without vref, a
   threshold or a capacitor ran on zeros. It now stops on any of them missing.

Swing sweep too short at the 5 kHz speed
   At a quarter of their current the OTAs' cascodes keep saturation further out, and OTA2's
   static gain at tt was still 41.7 dB at 1.4 V, the last level of its sweep, so the model
   bench stopped without a swing. Both loop benches now step out to 1.7 V, where the gain is
   below 40 dB at every corner at either speed. At 20 kHz the crossing still lies below 1.4 V,
   so the model's swings there are unchanged.

Bench pitfalls
--------------

Noise spectrum in the other plot
   ngspice writes the noise spectrum and the totals to two plots and leaves the totals
   current, so ota1_loop reads the spectrum after setplot previous.

Charge summed in .meas
   The DAC unit bench first read 0.01 to 0.02% of spread between identical units, because
   integrating the holding source's current in .meas does not follow the simulator's own charge
   steps. A bench-only meter capacitor, fed a copy of that current, reads 0.001 to 0.004%.

Large inductors at t = 0
   Holding the loop benches' operating point with plain large inductors stopped the transient
   at its first step (timestep too small). Behavioural gyrators that act only at DC replace them.

Gain from the current run of Tian's probe
   The injected current flows into the OTA output, so the gain read from that run was near
   0 dB. The gain is read from the voltage run.

Time-step control at the 5 kHz speed
   At 640 kHz the thresholds bench with ngspice's default trtol stepped across the latch's
   firing edge and its thresholds scattered by up to 0.2 LSB. At that speed it runs with a 4 ns
   step limit and trtol = 1, which gives the thresholds of a 0.25 ns run within 0.0002 LSB in a
   sixth of its time.

A bracket too narrow for the mismatch samples
   The first 5 kHz thresholds bench bisected over +-0.125 LSB with four halvings, three times
   that speed's nominal limit. Over 30 mismatch samples the lowest errors of thresholds 2, 3,
   5, 6 and 7 stopped at the bracket's edge (-0.077 to -0.109 LSB), where a wider bracket finds
   -0.098 to -0.156 LSB, so the 3-sigma figures were clipped. Both speeds now bisect over
   +-0.5 LSB with six halvings.

Logic power at the slower clock
   The power script sets the inputs' activity as a rate taken from the clock when it is set.
   Re-creating the clock at 1562.5 ns for the 640 kHz report left the inputs at the 2.56 MHz
   rate, so the script now sets their activity again after the new clock.

Only the last verdict counted
   make check ran the configurations in a shell loop whose status was that of its last pass, so
   a failed verdict of any configuration but the last would have left CI green. The target now
   checks every verdict.

Configurations side by side
   Running the three sign-off configurations at once, to fill the tail of one with the long
   transients of the other, kept 18 to 28 processes on the 8 cores, and 34 minutes into the
   clean-clone run the 20 kHz configuration had still its last threshold samples and two track
   runs ahead. The run was stopped, and the configurations run one after the other again.
