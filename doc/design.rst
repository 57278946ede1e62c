Design notes
============

These notes give the sizing arguments that are too long for a comment beside a device, and
describe the real-number model. The loop's gains are below, and the blocks, pins and clock
phases are in the README.

Loop scaling
------------

The loop runs with a1 = 0.25, a2 = 2 and c = 0.5, and the quantizer's thresholds sit at half the
DAC's levels (k = 2), so NTF = (1 - z^-1)^2. An ideal loop with these gains keeps v1 below
0.54 V and v2 below 0.84 V differential up to -0.5 dBFS. The largest steps in normal operation
are 0.15 V on v1 and 0.42 V on v2.

The first integrator's leak moves the DC mean by about 2 v1/A, which is 0.05% of full scale at
60 dB, so the gain row leaves the tracking limit most of its room.

OTAs
----

Both OTAs are folded cascodes with pfet_01v8_lvt input pairs, whose inputs sit at vrefn
(0.4 V) because the top plates are reset there. At ss_cold (1.71 V, -40 C) an LVT pair at vcm
would need more than the 0.81 V left above it.

OTA1 is sized per side at ss_hot with the capacitors high: a time constant of 15 ns in phi2
with a feedback factor of 0.64 and about 3.4 pF of load, and 20 V/us of slew. Its gain over the
output swing matters as much as its gain at rest. The leak x/A(v1) is not linear in v1 when A
falls with the swing, and it gives third-order distortion near -72 dB at 54 dB (v1 = 0.4 V) even
though the gain row passes. We hold the change of 1/A over v1 = 0, +-0.27 and +-0.54 V to
1.2e-4.

OTA2's leak matters about ten times less. OTA1's change of 1/A reaches the input as
(1 + 14/28) v1/a1, about 3.2 times itself. OTA2's is divided by a2 and by the first
integrator's gain, which is at least 5.1 at 20 kHz, so it reaches the input as about
4 x 0.84/(2 x 5.1) = 0.33 times itself. We hold OTA2's change of 1/A over v2 = 0, +-0.42 and
+-0.84 V to 1.0e-3.

OTA2 keeps its pmos sources about 0.22 V below vdd at tt. At +-0.84 V its output cascodes are
the devices nearest the edge of saturation, so they run at a low current density (see Speeds).
Before they were widened, a higher ceiling alone was tried. It took 40 mV of headroom from the
pmos sources and did not improve the gain at +-0.84 V. Beyond 1 V differential the output
cascodes enter triode and the gain collapses, which only an overload reaches.

Common-mode feedback
--------------------

Each OTA has a switched-capacitor CMFB with 150 fF sense and refresh capacitors. Four fifths of
each folding sink sit on vbcm and one fifth, the trim devices, on the CMFB node, so the node
carries about 0.3 pF of gate against 0.3 pF of sense capacitors. With whole sinks there, 4 pF of
gate cut the sensing 40 times and switch charge moved the output common mode by a tenth of a
volt. The replica copies one finger of each device it stands for, and each trim is written as
single fingers, because the kit's width binning puts a multi-finger device's current per finger
7% away from a single finger's.

Switches
--------

Every switch in the first integrator's phi2 path stays at or below 1 kohm at ss_cold over its
range. At mid-rail an nfet is nearly off from body effect at ss_cold, so the transmission gates
use LVT devices with a 24 um pfet and an 8 um nfet (0.77 kohm at most). The DAC unit's
reference pfet is 16 um because 1.4 V at its source leaves about 0.3 V of overdrive at ss_cold.

Quantizer
---------

Each comparator holds a pair of 40 fF coupling capacitors whose bottom plates sit on its two
ladder taps while phi1 is low and take v2p and v2n as phi1 starts. Because the taps are also
held before the clock starts, the first decision after power-up already has its threshold. The
tap switches open on the rising edge of phi1 and should turn off earlier in that edge than the
gate reset, because their sources sit near mid-rail (an order argued from the devices, not
probed), so each plate keeps about the charge that the alike v2 switch leaves later, and the two
cancel. The gates are held at vrefn while phi1 is low, which keeps the input pair off and the
latch's common node near ground. A delay inside each comparator (about 265 kohm of res_high_po
into 242 fF) ramps after phi1. A NOR with a low threshold on that ramp opens the v2 switches 34
ns after phi1 at tt (27.7 ns at ff_cold, the earliest), and an inverter pair with a higher
threshold fires the latch 9 to 24 ns later over the corners and crossings. The first inverter of
that pair has a 6 um nfet. At ss and -40 C its threshold falls to about 0.68 V while the NOR's
stays near 0.63 V, and with a 2 um nfet the latch then fired only 2.6 ns after the switches
opened, which 10 mV of mismatch between the two thresholds could undo. The long nfet raises the
threshold and slows the fall of its output, so the gap is 9.1 ns at worst (ss at -40 C with
passives low) and at least 9.9 ns over 30 mismatch samples at ss_cold, a run made before the
taps were held through phi1's low phase. The fire edge also lifts both gates by about 0.65 V
through 15 fF, which turns the pair on. The latch holds its decision until the fire signal
falls, a little after 240 ns from phi1, long after the logic reads it at 184.3 ns.

The input pair is nfet_01v8 of 2 um2 (w = 4, l = 0.5), 3.4 mV between its two devices. The
coupling, hold and boost capacitors pass about 0.65 of the signal to the gates, so the pair
refers to about 5 mV at v2. The latch devices (w = 1, l = 0.15), the boost capacitors and the
CMFB bring the measured sigma to 6 to 9 mV, against our target of 5 mV. The stretch rows would
need a larger pair and longer cross devices behind larger capacitors, which load v2 further.
Each side of v2 already sees about 7 x 70 fF in phi1, so the charge-sharing step is about half
of v2 less the tap, which OTA2 settles with a time constant near 6 ns before the switches open.

DAC gating
----------

Unit i of the first integrator and unit i of the second, on the same side, switch on the same
select and phase. One dac_gate cell a select and side makes both gates (a NAND of select and
phi2 for the vrefp pfet, a NOR of select and phi2b for the vrefn nfet) and drives the reference
switches of both arrays, a 16 um pfet or a 4 um nfet in each plus about 20 fF of wire. That is
two to three times the load of a one-unit gate, so its devices are three times as wide (NAND
3/3 um, NOR 6/1.5 um) and the phi2 inverter in dac_drive is 24/12 um. The gates then switch
131 ps (vrefp) and 144 ps (vrefn) after phi2 at tt. The negative side takes the first select
inverter's output, so no select inverse is repeated. Selects settle about 7 ns before phi2
rises, and only phi2 and phi2b set the switching edges. Sharing the gating took 138 MOSFETs out
of the modulator.

Speeds
------

The static pin lp selects the 5 kHz speed. The host changes it together with the clock, from
2.56 MHz to 640 kHz, at a rising edge of phi1. Every phase keeps its gaps in nanoseconds, so
phi1 and phi2 each last about 773 ns at 640 kHz instead of 187 ns, and the same capacitors
give the same kT/C noise over a band a quarter as wide. The bias, the OTAs and the comparators'
delay are the only circuits that see lp.

The bias core's resistor is xr1 (l = 24.8) in series with xr2 (l = 37.5), which an nfet shorts
while lp is low. A constant-gm core in strong inversion would need twice the resistance for a
quarter of the current, and in weak inversion four times. Our core sits between the two, so
xr2 adds about 1.5 times xr1, and the outputs read 9.83 and 2.47 uA at tt. Everything in both
OTAs (the current sources, the cascode biases and the CMFB replicas) is a mirror of ibias, so
each OTA runs at a quarter of its current with the same operating points shifted by the lower
gate drive. The start-up bench changes lp 10 us after its ramp and back 15 us after it, and the
core reaches the other current within about 0.15 us at every corner.

At a quarter of its current OTA2 settles the charge sharing at v2 about 2.5 times more slowly,
and the comparators must wait for it before their v2 switches open. lp switches a 740 fF MIM
capacitor onto the node of the RC delay inside each comparator, so the switches open about
120 ns after phi1 at tt instead of 34 ns. The capacitor's switch sits at its bottom plate, where
an nfet is fully on at every corner, and with lp low the delay node sees only that switch's
junction through the capacitor. A delay only twice as long would leave 13 mV on v2 at
+-0.43 V and move the outer thresholds by about 0.09 LSB. The latch still fires a little later,
on the same ramp, and decides long before phi1e falls at 770 ns.

The OTAs' output cascodes were widened when the fast hot crossing (ff, 1.71 V, 85 C) showed
OTA2's gain falling to 50.9 dB at +-0.84 V. The nmos cascodes went from l = 1 to l = 0.7 at
about three times the width, and the pmos cascodes to twice the width, so both run at gm/Id of
17 to 20 at tt and keep saturation at the ends of the swing. The folding sinks were lengthened at
the same W/L, which raises their output resistance. The first integrator then settles 0.01 to 0.5 ns more slowly at
20 kHz, well inside its row, and OTA2's change of 1/A at that crossing fell from 2.4e-3 to
8.3e-4.

The model and the track bench's agreement read SIGNOFF_LP, run their block benches at that
speed and judge SNDR over the clock divided by 128. At the 5 kHz speed the OTAs' noise comes
from .noise at the quarter bias, referred to the modulator input as at 20 kHz.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
at the modulator input is an estimate from .noise of OTA1 in its phi2 configuration. With S the
least input-referred density of OTA1 from 100 kHz to 100 MHz and tau = 1/(2 pi fc) from the
phi2 loop's crossover fc, the thermal part in the 20 kHz band is

   v_thermal = 2 sqrt(S / (4 tau) / 64)

because OTA1's thermal noise out to its closed-loop noise bandwidth 1/(4 tau) is sampled and
folds into 0 to fs/2, of which the band holds 1/64, and (Cs1 + DAC1)/Cs1 = 2 refers it to the
input. The flicker part is

   v_flicker = 2 sqrt( integral from 1 Hz to 20 kHz of (S(f) - S) df ).

The folding sinks carry about 57% of OTA1's output noise power at 5 MHz and the input pair
about 14%. Switch and poly noise is small, and the bias resistor's noise is common mode.

OTA2's noise is found the same way in ota2_loop and referred to v1, the second integrator's
input, by (Cs2 + DAC2)/Cs2 = 1.5. There the loop shapes it by a first-order difference before
the band, so it costs little.

Real-number model
-----------------

Peak SNDR needs a record of 32768 codes at each input level, far beyond a transistor run, so it
comes from a real-number model in SystemVerilog (model/). The model steps the loop once a clock
cycle. On the rising edge the seven thresholds judge v2 and both integrators sample, the
averaging pointer's own RTL (rtl/dwa.sv) registers on the falling edge, and in phi2 each
integrator takes the charge of its sampling capacitor and its selected DAC units. The charge
balance at each summing node, with the node at -e(v) for an output v,

   Ci (v' - v) = Cs x - sum(Cd_k d_k) - (Cs + DAC + Ci) e(v') + Ci e(v),

carries the OTA's finite gain, where e(v) is the integral of 1/A from 0 to v and d_k is
+vref or -vref by the unit's select. 1/A comes from the static gain lines of ota1_loop and
ota2_loop, straight between their levels, and the swing ends where that gain falls to 40 dB.
The first integrator then slews and settles as settle saw it. At a full-scale DAC step the DAC
plates switch faster than OTA1 answers, so v1 first jumps through Ci1 the wrong way by about 1.4
steps, then slews at about 39 V/us (tt) and closes with tau near 10 ns. The model takes the jump,
the slew rate and tau from the settle run and applies them over the 184.3 ns of phi2e. OTA2's
settling is not measured and is taken as complete.

The model bench (python3 -m loris.model) runs capacitors, ota1_loop, ota2_loop, settle and
thresholds on the sign-off's header and netlist of its corner, so the extracted int1_caps and
the corner's devices set every parameter. The capacitors come from an .ac run of both arrays
with every port held, each the mean of its two sides. A fixed-seed draw then moves every unit by
3 sigma times a standard normal value, sigma being the PDK's MIM matching of 4.7e-3 over the
root of the unit's area in um2 (0.043% for the 250 fF unit), so a capacitor of n units a side
moves by the mean of its 2n draws. The thresholds are taken against m (vrefp - vrefn)/7 at the
pins (ideal_error1_lsb to ideal_error7_lsb), so the ladder's own errors reach the loop. The
noise sequences are seeded and sized from the benches that carry the noise, which makes them
estimates: kT/C of the sampling and DAC capacitors on both phases, 4kT (Cs + DAC)/Cs^2 a cycle,
OTA1's thermal floor and 1/f noise at the input, and OTA2's at v1. We run eight fixed noise
seeds over the 12 levels, and sndr_peak_db is the lowest seed's peak, with the mean, sigma and
highest printed beside it, because one seed moves the peak by about 0.4 dB. The bench also
prints, unlocked and on the first seed's noise, the peak with every threshold 0.25 LSB off its
tap in alternating directions, and the peak of the ideal loop, which has exact ratios, infinite
gain and exact thresholds and no noise. The model bench takes the corner's temperature from the
sign-off and stops when it is missing.

The model runs in Verilator (build/model/loris_delta). Icarus gives exactly the same codes on
the same bench, which a test checks on 4096 codes with noise, thresholds off their taps and a
gain that changes with level, and Verilator runs a record of 33792 codes in about 0.1 s against
Icarus's 11 s. The logic bench and the reset test stay in Icarus for its unknown values.

At +50% of full scale the track bench (python3 -m loris.track) runs the model's block benches
beside the whole modulator, then the model without the unit draw and without noise, with
vrefp - vrefn as the track run read it at the pins. Both streams go through the averager's
window (16 settling codes, 96 weighted), and agreement_pct is the magnitude of the difference
of the two means. One code of the window moves the mean by (2/7)/2352 of full scale
(0.0121%), so the agreement is also printed in those steps (agreement_steps). A step is too
coarse to show the OTAs' finite gain, so the bench also replays the transistors' own cycles.
Each of the 96 averaged cycles starts the model's two integrators from v1 and v2 as the
transistor run holds them 150 ns into phi1, integrates once with that cycle's input and selects
(read 100 ns after phi1e falls), and the predicted pair is compared with the transistors' next
one. The mean and rms of those one-step errors, in mV, are printed for v1 and v2 without a row.
