# loris-delta

loris-delta is a second-order switched-capacitor delta-sigma modulator for SKY130, the readout of
a pressure-sensor chip. It digitises the amplified bridge signal, ratiometric to the references,
at 2.56 MHz with an oversampling ratio of 64 for a 20 kHz band. Full scale is ±1.0 V
differential. Two delaying integrators in a Boser-Wooley loop feed a 3-bit flash quantizer, and a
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
               └────────────────────┴──────── dac_switch, 7 units a side ◄──────────┘
                bias: constant-gm reference with start-up, 10 uA to each OTA
```

| Block | File | Contents |
|---|---|---|
| ota1, ota2 | spice/ota1.spice, spice/ota2.spice | folded cascode, pfet_01v8_lvt input pair, own cascode bias, split folding sinks |
| cmfb | spice/cmfb.spice | switched-capacitor common-mode feedback, 150 fF |
| int1_caps, int2_caps | spice/int1_caps.spice, spice/int2_caps.spice | sampling, DAC and integrating MIM capacitors of both sides |
| dac_switch, tgate, nswitch | spice/dac_switch.spice, spice/tgate.spice, spice/nswitch.spice | DAC bottom-plate switches with their gating, LVT transmission gate, top-plate nfet switch |
| comparator, ladder | spice/comparator.spice, spice/ladder.spice | comparator with a signal pair and a reference pair and an SR latch, 14-segment res_high_po ladder |
| bias | spice/bias.spice | constant-gm bias on res_high_po with start-up |
| integrator1, integrator2, quantizer, modulator | spice/ | the levels above the leaf blocks |
| dwa | rtl/dwa.sv | ones count, rotated selects, pointer modulo 7, registered code |

The pins of the modulator are vdd, vss, vinp, vinn, vrefp (1.4 V), vrefn (0.4 V), vcm (0.9 V),
the clock phases phi1, phi1e, phi2 and phi2e, the selects sel[6:0] from the logic and the
comparator outputs t[6:0] to it. The summing nodes are reset to vrefn and the OTA outputs sit at
vcm, which leaves the LVT input pairs enough headroom at the slow cold corner.

## Results

All figures are on the schematic (transistors with estimated wire loads, no layout yet), from
the whole sign-off run that `.ci/run` made in a fresh clone of commit 0cac3a2, with an empty
HOME, on 2026-12-23 (07:43 to 08:13 UTC). It ended SIGNOFF OPEN. Where a row is judged at four corners the worst corner is given, and
signoff/pending lists every row still open.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| OTA1 DC gain in its integrator | at least 60 dB | 69.3 dB | ff_cold | met |
| OTA2 DC gain in its integrator | at least 60 dB | 67.6 dB | ff_cold | met |
| OTA1 differential phase margin | at least 60 deg | 73.0 deg | ff_cold | met |
| OTA2 differential phase margin | at least 60 deg | 82.0 deg | ss_cold | met |
| OTA1 common-mode phase margin | at least 45 deg | 86.0 deg | ss_cold | met |
| OTA2 common-mode phase margin | at least 45 deg | 84.4 deg | ff_cold | met |
| First integrator settling to 0.1% | at most 150 ns | 104 ns | ss_cold | met |
| Thresholds 1 to 7, 3 sigma of 30 samples | within 0.25 LSB | 0.193, 0.165, 0.229, 0.106, 0.223, 0.191, 0.189 LSB | tt | met |
| Thresholds, stretch | within 0.15 LSB | as above | tt | only threshold 4 |
| DAC unit spread | at most 0.1% | 0.0012% | tt | met |
| Tracking at -50%, 0 and +50% | within 0.3% FS | 0.012, 0.000, 0.000% FS | tt | met |
| Tracking at +50% | within 0.3% FS | -0.012% FS | every corner | met |
| Bias start-up, 0.1 and 100 us ramps | at most 5 us | 0.173 us | ss_hot, 0.1 us | met |
| Logic bench failures, checks | 0, at least 10,000 | 0 of 28,922 | RTL | met |
| Unknown outputs after reset | 0 | 0 | RTL | met |
| Power, total | at most 1.3 mW | 0.70 mW analog, logic not yet known | tt | open |
| Model SNDR, agreement, flow | | not built yet | | open |
| OTA1 1/A change over v1 (own row) | at most 1.2e-4 | 8.9e-5 | ss_hot | met |
| Switches in the phi2 path (own rows) | at most 1 kohm | 773 ohm | ss_cold | met |
| Input switch spread over 0.4 to 1.4 V (own row) | at most 1.5 kohm | 654 ohm | ss_cold | met |

The references measured at the pins read 999.75 to 999.79 mV in the track runs, so the ladder's
current costs less than 0.03% of full scale. One step of the weighted mean is 0.012% FS, so the
tracking errors above are zero or one step. The analog power splits into 0.688 mW from vdd and
0.011 mW from the references. ota1_loop also prints an input-referred noise estimate from .noise
of 11 to 13 uV in the band (ngspice's devices are silent in a transient, so this is an estimate).

### CPU time

CPU time of one run of each bench at tt. The block benches are the user time of
`signoff sim ... --corner tt` on commit a1d5902, and the thresholds, track and power figures
are the run times in the CI run above, where eight simulations shared the machine. That whole
run took 30 minutes on 8 cores and 189 CPU minutes.

| Bench | CPU time at tt | Plan's budget |
|---|---|---|
| ota1_loop | 12 s | 1 min |
| ota2_loop | 40 s | 1 min |
| settle | 16 s | 1 min |
| thresholds, one sample | 2.4 min | 1 min |
| dac_units | 11 s | 0.5 min |
| switches | 1.3 s | |
| startup, 0.1 and 100 us ramps | 1.3 s, 2.2 s | 0.5 min |
| track, whole modulator | 18.6 min (+50%), 17.9 to 20.0 min over the six runs | 5 min |
| power, whole modulator, 30 cycles | 7.2 min | 1.5 min |
| logic, reset | 0.3 s, 0.01 s | |

The track and power runs miss their budgets by four to six times and stand in the pending list.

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
and vvp), GNU make, patch, Python 3 with numpy, scipy and pytest (installed by `make setup`), the
SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command. `signoff run` prints a verdict on
its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, the list of figures not yet met and parts not yet built, which
`make check` prints at its end.

| Make target | What it does |
|---|---|
| `make` | builds the logic that d_cosim loads (build/rtl/dwa_cosim.vvp) |
| `make track` | whole modulator at tt, +50% of full scale |
| `make logic`, `make reset` | self-checking logic bench and the Icarus reset test |
| `make test` | tests of the averager |
| `make check` | `make` and `make test`, then `signoff run` on each configuration in signoff/ |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | the averaging pointer and its d_cosim wrapper |
| benches/ | ngspice decks, the logic benches and the modulator's fixture |
| loris/ | the averager that reads the track run's raw file |
| tests/ | tests of the averager (cases/ holds the generator of their synthetic track runs, which the tests run into a temporary folder) and the planted faults (faults/) |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | the design review and the design failures met |
