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

RESULTS_TABLE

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
| tests/ | tests of the averager (cases/ holds their inputs, written by tests/cases/make_cases.py) and the planted faults (faults/) |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | the design review and the design failures met |
