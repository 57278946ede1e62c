# loris-delta

loris-delta is a second-order switched-capacitor delta-sigma modulator for SKY130, the readout of
a pressure-sensor chip. It digitises the amplified bridge signal, ratiometric to the references,
at 2.56 MHz with an oversampling ratio of 64 for a 20 kHz band, or at 640 kHz for a 5 kHz band
at about a quarter of the power with the pin lp high. Full scale is ±1.0 V differential. Two delaying integrators in a Boser-Wooley loop feed a 3-bit flash quantizer, and a
seven-unit thermometer DAC feeds back into both integrators. Data-weighted averaging rotates the
DAC units so their mismatch is shaped out of the band. Every analog block is a hand-written
transistor-level SPICE subcircuit on the PDK's devices, and the averaging pointer is
synthesisable SystemVerilog that runs inside the transistor simulations through ngspice's
d_cosim.

```
             phi1 / phi2                 phi1 / phi2
vinp ──►┌──────────────┐ v1 ┌──────────────┐ v2 ┌──────────────┐ thermometer ┌───────────┐
vinn ──►│ integrator1  ├───►│ integrator2  ├───►│  quantizer   ├────────────►│ rtl/dwa.sv├──► code[2:0]
        │ ota1, cmfb,  │    │ ota2, cmfb,  │    │ 7 comparators│   t[6:0]    │ pointer   │
        │ int1_caps    │    │ int2_caps    │    │ on a ladder  │             │ mod 7     │
        └──────▲───────┘    └──────▲───────┘    └──────────────┘             └─────┬─────┘
               │ DAC1 (7 x 250 fF)  │ DAC2 (7 x 50 fF)                             │ select[6:0]
               └────────────────────┴── dac_gate, one pair a select and side ◄─────┘
                bias: constant-gm reference with start-up, 10 uA to each OTA, 2.5 uA with lp high
```

## Results

Figures are from the whole sign-off run that `.ci/run` made in a fresh clone of commit 19b6b61 with an
empty HOME, on 2026-12-24 (16:19 to 17:20 UTC). The commits after it changed the documents, a
comment in the comparator and the check of every verdict in `make check`, not the circuits,
benches or configurations. int1_caps ended SIGNOFF PASS, and loris_delta and loris_delta_5k SIGNOFF OPEN with
only the decimator's rows open, which are not built yet. The first integrator's capacitors are
the extracted layout wherever they appear, and every other block is its schematic with estimated
wire loads. Both speeds are judged on the same netlists. The table gives the worst corner of each
row at each speed, and doc/datasheet.rst has minimum, typical and maximum over the corners, the
source of every figure, and the plots.

| Row | Limit at 20 kHz | Worst at 20 kHz | Limit at 5 kHz | Worst at 5 kHz |
|---|---|---|---|---|
| OTA1, OTA2 DC gain in their integrators | at least 60 dB | 69.9, 69.0 dB (ff_cold) | at least 60 dB | 66.3, 65.9 dB (ff_cold) |
| OTA1, OTA2 differential phase margin | at least 60 deg | 77.7 (ff_cold), 76.1 deg (ss_cold) | at least 60 deg | 70.7, 73.7 deg (ff_cold) |
| OTA1, OTA2 common-mode phase margin | at least 45 deg | 86.9 (ss_cold), 80.8 deg (ff_cold) | at least 45 deg | 84.3, 79.1 deg (ff_cold) |
| First integrator settling to 0.1% | at most 150 ns | 117.5 ns (ss_cold) | at most 600 ns | 331.1 ns (ss_cold) |
| Thresholds 1 to 7 | within 0.25 LSB, 3 sigma of 30 samples at tt | 0.195 LSB (threshold 4) | within 0.04 LSB without mismatch, every corner | 0.026 LSB (threshold 7, ff_cold) |
| Thresholds, stretch | within 0.15 LSB | met by thresholds 2, 5 and 6 only | | |
| DAC unit spread, extracted array | at most 0.1% | 0.0047% (ff_cold) | | |
| Tracking at -50%, 0 and +50% | within 0.3% FS | -0.024% FS (tt) | within 0.3% FS | -0.024% FS (tt) |
| Tracking at +50% | within 0.3% FS | -0.024% FS (tt) | within 0.3% FS | -0.036% FS (ff_cold) |
| Speed change down, then up, at +50% | | | within 0.3% FS | -0.036, -0.024% FS (tt) |
| Model peak SNDR, lowest of 8 noise seeds | at least 80 dB, stretch 84 dB | 83.6 dB (ss_hot, stretch missed at ss_hot and tt) | at least 80 dB, stretch 84 dB | 84.1 dB (tt, stretch met) |
| Model against transistors at +50% | at most 0.1% FS | 0.024% FS (tt) | at most 0.1% FS | 0.024% FS (ff_cold) |
| Power from supply and references, with the logic | at most 1.3 mW | 0.718 mW (tt) | at most 0.25 mW, stretch 0.2 mW | 0.188 mW (tt) |
| Bias start-up, 0.1 and 100 us ramps | at most 5 us | 0.173 us (ss_hot) | at most 5 us | 0.143 us (ss_hot) |
| Logic bench, reset test | no failure, 10,000 checks, no unknown output | 0 of 28,922, 0 | | |
| Logic flow, routing and slack with 5% derate | no violation, slack at least 0 | 0, setup 8.55 ns, hold 0.37 ns | | |
| Decimator rows | | not built (pending) | | not built (pending) |
| int1_caps DRC, LVS, extraction | zero errors, match | clean, matched | | |
| Planted faults | each caught | all four | | |

The logic's rows and the drawn array's are judged once, in the 20 kHz configuration. The power is
0.688 mW of analog circuit and 0.030 mW of logic at 20 kHz, and 0.180 mW and 0.0075 mW at
5 kHz, the logic from the flow's reports at the 2.56 MHz and 640 kHz clocks. With the model's
peak SNDR at tt, the figure of merit SNDR + 10 log10(band/power) is 158.3 dB at both speeds
(83.9 dB, 20 kHz, 0.718 mW and 84.1 dB, 5 kHz, 0.188 mW).

The model's peak lies at -1 or -1.5 dBFS at every corner, on a sine of 5.23 kHz at 20 kHz and
1.31 kHz at 5 kHz (bin 67 of 32768 codes, a quarter of the band, so the third harmonic is in it).
It is the lowest of eight fixed noise seeds, whose peaks have a sigma of 0.29 to 0.43 dB. At
20 kHz the 84 dB stretch is missed at ss_hot (mean 84.2 dB) and tt (83.9 dB, mean 84.5 dB) and
met at ss_cold (85.5 dB) and ff_cold (84.6 dB). At 5 kHz it is met at every corner, from
84.1 dB (tt) to 85.6 dB (ss_cold). With every threshold 0.25 LSB off its tap the model reads
83.3 dB at worst at 20 kHz and 83.7 dB at 5 kHz, and the ideal loop reads 94.4 dB, so OTA1's
noise (pending) is what costs most. The model and the transistors agree within two steps of the
weighted mean (0 to 0.024% FS), and when the model's integrators replay the transistors' own
cycles their one-step errors are at most 0.054 mV mean and 0.102 mV rms on v1, and 0.113 mV
mean and 0.114 mV rms on v2, at either speed.

Our own rows all hold at both speeds. At 20 kHz: OTA1 and OTA2 1/A change 5.4e-5 and 3.1e-4,
nominal thresholds within 0.024 LSB of the taps, threshold shift 0.0085 LSB for v2's common mode
50 mV either side of vcm, last comparator decision 68.2 ns after phi1, v2 switches opening
27.7 ns after phi1 at the earliest and the latch firing 9.6 ns after them at the least, and every
phi2 switch at most 773 ohm. At 5 kHz: 1/A change 3.3e-5 and 1.4e-4, threshold shift 0.0084 LSB,
last decision 225.6 ns after phi1 (phi1e falls at 770 ns), v2 switches opening 97.4 ns after
phi1 at the earliest and the latch 29.3 ns after them at the least, v2's largest excursion in the
+50% track runs 0.589 V (ss_cold, limit 0.84 V), and the bias within 5% of its new current
0.133 us after lp falls and 0.128 us after it rises. Over 30 mismatch samples at ss_cold
(outside CI, `make timing-samples` on the tree of commit 9e815c2, before the comparators held
their taps through phi1's low phase) the smallest gap was 9.9 ns.

Over 30 mismatch samples at tt with lp high (outside CI, `make threshold-samples-5k` on commit
3a3fb5e, before the same change) the thresholds' 3-sigma bands lie within 0.142 to 0.173 LSB,
worst threshold 7, beside 0.132 to 0.195 LSB at 20 kHz in the sign-off run. The references
measured at the pins read 999.75 to 999.85 mV in the track runs, so the ladder's current costs
less than 0.03% of full scale. The DAC unit spread of the extracted array holds its routing
differences and the simulator's numerical spread together. Magic's extraction makes every MIM
unit about 4.6% larger than its schematic (doc/failures.rst), which slows the settling but
leaves the ratios alone.

ota1_loop prints OTA1's noise referred to the modulator input, a .noise estimate because
ngspice's devices are silent in a transient. It reads 20.5 to 26.6 uV thermal and 20.1 to
24.1 uV flicker in the 20 kHz band over the corners, and 19.2 to 25.0 uV and 18.6 to 20.9 uV in
the 5 kHz band, above the thermal budget of about 15 uV (pending), and the model carries it. The
overload run (`make overload`, at tt on the tree that became commit 19762ef) held 1.1 of full
scale for 100 codes, reached 1.65 V on v1 and 1.75 V on v2 differential, and 30 codes after the
step to +25% its weighted mean was off by -0.024% FS. doc/crossings.rst lists the crossing runs
at both speeds, where every row holds.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | folded cascode, pfet_01v8_lvt input pair, own cascode bias, split folding sinks |
| cmfb | spice/cmfb.spice | switched-capacitor common-mode feedback, 150 fF |
| int1_caps | spice/int1_caps.spice, layout/int1_caps.tcl | sampling, DAC and integrating MIM units of both sides, drawn common-centroid with a ring of dummies |
| int2_caps | spice/int2_caps.spice | the second integrator's capacitors (schematic) |
| dac_gate, dac_switch | spice/dac_gate.spice, spice/dac_switch.spice | gating of one select and side, shared by both integrators, and one unit's reference and vcm switches |
| tgate, nswitch | spice/tgate.spice, spice/nswitch.spice | LVT transmission gate, top-plate nfet switch |
| comparator, ladder | spice/comparator.spice, spice/ladder.spice | taps and v2 on capacitors before a StrongARM latch, 14-segment res_high_po ladder |
| bias | spice/bias.spice | constant-gm bias on res_high_po with start-up |
| integrator1, integrator2, quantizer, modulator | spice/ | the levels above the leaf blocks (dac_drive, the select buffers and gating, sits in modulator.spice) |
| dwa | rtl/dwa.sv | ones count, rotated selects, pointer modulo 7, registered code |

The summing nodes are reset to vrefn and the OTA outputs sit at vcm, which leaves the LVT input
pairs enough headroom at the slow cold corner. Each comparator holds its two ladder taps on a
pair of 40 fF capacitors while phi1 is low, from power-up on, and switches v2 onto the same
capacitors as phi1 starts, so its StrongARM latch sees (v2p - v2n) less the tap difference at a
common mode of its own. A delay made inside each comparator opens its v2 switches a few ns
before its latch fires, so neither charge sharing nor the latch's kick reaches the comparators
still deciding. doc/design.rst gives the sizing arguments block by block.

## Pins

The modulator's pins, as the benches drive them:

| Pin | Type | Direction | Range or value |
|---|---|---|---|
| vdd, vss | supply | in | 1.71 to 1.89 V, 0 V |
| vinp, vinn | analog | in | vcm ± vin/2, full scale ±1.0 V differential |
| vrefp, vrefn | reference | in | 1.4 V and 0.4 V |
| vcm | reference | in | 0.9 V |
| lp | digital | in | static, 0 for the 20 kHz speed, vdd for the 5 kHz speed |
| phi1, phi1e, phi2, phi2e | clock | in | 0 to vdd, see the clock phases |
| sel0 to sel6 | digital | in | DAC unit selects from the logic, held through phi2 |
| t0 to t6 | digital | out | comparator decisions, thermometer code, valid when phi1e falls |

The bench drives each pin through a source impedance: 1 ohm on vdd, 10 ohm with 1 nF at the pin on
vrefp, vrefn and vcm, 500 ohm on each input, and 50 ohm with 1 ns edges (10 to 90%) on the clocks
and on lp. benches/sources.spi holds these sources for every deck with a steady clock, and the
settle and speed_change decks write the same sources out with their own clock waveforms.

## Clock phases

The clock period T is 390.625 ns (2.56 MHz) at the 20 kHz speed and 1562.5 ns (640 kHz) at the
5 kHz speed. The phases keep the same gaps in nanoseconds at both: phi1 falls 8 ns before T/2,
phi1e 3 ns before phi1, phi2 rises at T/2 and falls 8 ns before T, and phi2e 3 ns before phi2.
Times are from the rising edge of the master clock, which the IP does not use.

| Phase | Rises | Falls at 20 kHz | Falls at 5 kHz | Use |
|---|---|---|---|---|
| phi1 | 0 | 187.3 ns | 773.3 ns | input and v1 sampling, quantizer decision |
| phi1e | 0 | 184.3 ns | 770.3 ns | top plates to vrefn, logic clock on its falling edge |
| phi2 | T/2 (195.3 or 781.3 ns) | 382.6 ns | 1554.5 ns | integration, DAC drive |
| phi2e | T/2 | 379.6 ns | 1551.5 ns | top plates to the summing nodes |

## Speeds

The 20 kHz speed suits a sensor read for its dynamics, and the 5 kHz speed one that is read
slowly, at about a quarter of the power with the same peak SNDR in the model. lp is static
within a speed. To change speed, the host changes lp and the clock's period together, at a
rising edge of phi1, and keeps every phase gap of the clock-phase table. The bias reaches its
new current within about 0.15 us, well inside the first phi1, so the loop carries on without a
reset. The weighted mean of the codes 16 to 112 codes after either change stays within the
tracking row (speed_change).

## Corners

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 85 C | high |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| cross_slow_cold (outside CI) | ss | 1.71 V | -40 C | low |
| cross_fast_hot (outside CI) | ff | 1.71 V | 85 C | low |
| cross_fast_passives_high (outside CI) | ff | 1.89 V | -40 C | high |

signoff/loris_delta_5k.toml runs the same corners with lp = 1, and the crossings run at both
speeds.

## Benches

| Bench | Block | Figures | Corners |
|---|---|---|---|
| ota1_loop | ota1, cmfb in integrator1 | gain_db, pm_deg, cm_pm_deg, gain_change, noise_thermal_uv, noise_flicker_uv | four |
| ota2_loop | ota2, cmfb in integrator2 | gain_db, pm_deg, cm_pm_deg, gain_change, gain_plus_db, gain_minus_db, noise_thermal_uv, noise_flicker_uv | four |
| settle | integrator1 with its switches and gating | settle_ns, and for the model kick_ratio, slew_v_per_us, tau_ns, vref_pins_mv | four |
| switches | tgate, nswitch, dac_gate with dac_switch | on-resistance over 0.3 to 1.5 V | four |
| thresholds | quantizer driven by OTA2, its CMFB and Ci2, bisection only | error1_lsb to error7_lsb against the taps as sampled, ideal_error1_lsb to ideal_error7_lsb against the ideal ladder at the pins | four, and 30 samples at tt |
| comparator_timing | the same drive, with its own bisection | decision_ns, cm_shift_lsb, open_ns and gap_ns (when the v2 switches open, and from there to the latch firing, each per comparator too), cm_nominal_mv, cm_shifted_mv | four |
| dac_units | int1_caps, extracted | spread_pct | four |
| startup | bias, 0.1 and 100 us supply ramps | settle_us | four |
| track | whole modulator, 16 + 96 codes; at +50% also the model's block benches and the model on the same case | error_pct, vref_pins_mv, v2_peak_v, and at +50% agreement_pct, agreement_steps and the replay errors | tt at -50%, 0 and +50%, four at +50% |
| power | whole modulator, 20 cycles after 10, plus the logic from the flow's report | analog_mw, logic_mw, total_mw | tt |
| model | capacitors, ota1_loop, ota2_loop, settle and thresholds, then the real-number model over 12 input levels and 8 noise seeds | sndr_peak_db (lowest seed), its mean, sigma and highest, the unlocked peaks with thresholds at 0.25 LSB and of the ideal loop | four |
| logic, reset | rtl/dwa.sv in Icarus | failures, checks, unknown_outputs | none |
| flow | rtl/dwa.sv through OpenROAD-flow-scripts on sky130hd | route_violations, setup and hold slack at slow and fast, logic_power_mw | none |
| speed_change (5 kHz configuration) | whole modulator at +50%, 20 codes at 2.56 MHz, 112 at 640 kHz with lp high, 112 at 2.56 MHz, each change at a rising edge of phi1 | down_error_pct and up_error_pct, the weighted mean of 96 codes after 16 following each change | tt |
| overload (outside CI) | whole modulator, 100 codes at 1.1 of full scale, then +25% | error_pct 30 codes later | tt |
| comparator_timing samples (outside CI) | comparator_timing over 30 mismatch samples | gap_ns, open_ns | ss_cold |

The model and track benches are commands that write their decks behind the sign-off's own
header and netlist of the corner, so the model always takes the extracted int1_caps and the
corner's devices (doc/design.rst, Real-number model). capacitors (benches/capacitors.sp) runs
only inside them. Benches share no results, so at +50% the track bench runs the model's block
benches beside the whole modulator and then the model on the same case, and prints the
agreement itself. It also replays the transistors' own cycles through the model's integrators:
each cycle starts from the transistor run's v1 and v2 in phi1, takes its input and selects, and
the model predicts the next pair. The model runs in Verilator, which gives exactly the codes of
Icarus (a test compares the two) about a hundred times faster. The flow bench reads the reports of flow/run.sh, which `make` runs first.

signoff/int1_caps.toml judges the drawn array alone (DRC, LVS, extraction and dac_unit_match),
and the planted fault displaced_dac_strap must fail it. In signoff/loris_delta.toml the array
has its layout key, so every bench that instantiates it simulates the extracted netlist.

## CPU time

The whole CI run of commit 19b6b61 (build, tests and the three configurations one after the other) took
60.1 minutes on 8 cores and 375 CPU minutes, against our budget of 55 minutes and 360 CPU
minutes for both speeds with int1_caps (pending list). The 20 kHz configuration took 28.4
minutes of it and the 5 kHz one 28.8, whose last minutes were speed_change alone. The model,
track and speed_change benches print their own CPU time (cpu_min), here from that run, where
up to eight simulations and their block benches shared the machine, so they read up to 1.8 times
higher than a run alone. The deck benches' figures are of one ngspice run at tt on one thread,
each run alone on the otherwise idle machine from the decks of that run.

| Bench | CPU time at 20 kHz | CPU time at 5 kHz | Budget |
|---|---|---|---|
| ota1_loop | 27 s | 42 s | 1 min |
| ota2_loop | 40 s | 85 s | 1 min |
| settle | 21 s | 86 s | 1 min |
| thresholds, one sample | 1.6 min | 2.2 min | 1.4 min |
| comparator_timing | 3.9 min | 4.2 min | 2.6 min |
| dac_units | 12 s | not run | 0.2 min |
| switches | 0.5 s | not run | |
| startup, 0.1 and 100 us ramps | 0.8 s, 4 s | 0.7 s, 3.5 s | 0.1 min |
| power, whole modulator, 30 cycles | 2.7 min | 2.8 min | 1.5 min |
| track at -50% and 0, whole modulator | 7.2, 7.0 min | 9.9, 9.7 min | |
| track at +50%, with the model's block benches and the model | 11.3 to 15.6 min over the corners (12.3 at tt) | 16.4 to 20.5 min (17.1 at tt) | 10 min |
| speed_change, 244 codes at both clocks | | 19.5 min (13.2 min alone, on the tree before the OTA cascodes were widened) | |
| model, block benches and 110 model runs of 33792 codes | 3.8 to 4.8 min | 5.7 to 7.0 min | 4 min |
| overload (outside CI), 226 codes | 14 min | | |
| comparator_timing, 30 samples at ss_cold (outside CI) | 93 min | | |
| thresholds, 30 samples at tt (outside CI) | | 24 minutes on 3 cores | |
| logic, reset | 0.3 s, 0.01 s | | |
| flow, OpenROAD-flow-scripts on 2 cores (in `make`) | about 2 min | | |

The benches over their budgets stand in the pending list. Every transient at 5 kHz covers four
times the time of a code at 20 kHz.

## Running it

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole
modulator on transistors at the typical corner with +50% of full scale, and prints the weighted
mean and its error. The second passes the tests: it builds everything, runs the project's own
tests and then the sign-off, and prints the list of what is still open.

```
make setup track
make setup check
```

The project needs these tools on the PATH: ngspice 45 with d_cosim, Icarus Verilog 13 (iverilog
and vvp), Verilator 5.046 (for the model), Magic, netgen and KLayout (for the drawn array), OpenROAD and Yosys with
OpenROAD-flow-scripts under $FLOW_HOME (for the logic), GNU make, patch, Python 3 with numpy,
scipy, pytest and matplotlib (installed by `make setup`), the SKY130 PDK under $PDK_ROOT, and
`signoff`, the sign-off command. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list
of figures not yet met and parts not yet built, which `make check` prints at its end.

| Make target | What it does |
|---|---|
| `make` | builds the logic that d_cosim loads, the real-number model, the drawn array's GDS (build/gds/int1_caps.gds) and the logic's flow (build/flow) |
| `make flow` | rtl/dwa.sv through the stock OpenROAD flow, slow and fast corners with a 5% derate |
| `make sim BENCH=model CORNER=ss_hot` | the model's peak SNDR at one corner, with its block benches |
| `make plots RUN="..."` | the datasheet's plots and results table from the last whole sign-off run |
| `make sim BENCH=settle CORNER=ss_cold` | one bench at one corner, at the 20 kHz speed unless SPEED=5k is given |
| `make track` | whole modulator at tt, +50% of full scale |
| `make logic`, `make reset` | self-checking logic bench and the Icarus reset test |
| `make test` | tests of the averager, the SNDR routine, the model (known answers, Verilator against Icarus, replay), the track replay, the power total and the results table |
| `make check` | `make` and `make test`, then `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the three crossings at both speeds, written to doc/crossings.rst |
| `make overload` | the overload run at tt |
| `make timing-samples` | comparator_timing over 30 mismatch samples at ss_cold, outside CI |
| `make threshold-samples-5k` | thresholds over 30 mismatch samples at tt with lp high, outside CI |
| `make layout-picture` | doc/layout.png from the generated GDS |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| layout/ | the Magic script that draws int1_caps, its make rules and the picture script |
| rtl/ | the averaging pointer and its d_cosim wrapper |
| model/ | the real-number model of the loop in SystemVerilog and its bench |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks, the logic benches, the modulator's fixture and the shared sources |
| loris/ | measurements: the averager, the SNDR routine, the model and track benches with their block-bench runner, and the power total |
| tests/ | tests of the measurements (cases/ holds the generators of their synthetic track runs and code streams, which the tests run into a temporary folder) and the planted faults (faults/) |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| sweeps/ | the configuration and script of the runs outside CI (crossings, overload) |
| doc/ | datasheet with its plots and results table (and their generators), design notes, design review, design failures, crossings and the layout picture |
