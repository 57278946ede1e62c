loris-delta datasheet
=====================

loris-delta is the readout of a pressure-sensor chip, a second-order switched-capacitor
delta-sigma modulator on SKY130. It converts the amplified bridge signal ratiometrically to the
references with an oversampling ratio of 64, at a 2.56 MHz clock for a 20 kHz band or, with the
pin lp high, at 640 kHz for a 5 kHz band at about a quarter of the power. Two delaying
integrators in a Boser-Wooley loop drive a 3-bit flash quantizer of seven comparators, and a
seven-unit thermometer DAC feeds back into both integrators. Data-weighted averaging rotates the
DAC units, so their mismatch is shaped out of the band. The IP is delivered as two parts: the
modulator, a transistor-level SPICE subcircuit on the PDK's devices, and the averaging pointer
in synthesisable SystemVerilog.

Pins
----

The modulator's pins are listed below, with the ranges at which the testbenches drive them.

=================  =======  =========  ===================================================
Pin                Type     Direction  Range
=================  =======  =========  ===================================================
vdd                supply   in         1.71 to 1.89 V
vss                supply   in         0 V
vinp, vinn         analog   in         vcm ± vin/2, full scale ±1.0 V differential
vrefp              analog   in         1.4 V
vrefn              analog   in         0.4 V
vcm                analog   in         0.9 V
lp                 digital  in         static, 0 for the 20 kHz speed, vdd for the 5 kHz speed
phi1, phi1e        digital  in         0 to vdd, see the clock phases
phi2, phi2e        digital  in         0 to vdd, see the clock phases
sel0 to sel6       digital  in         0 to vdd, DAC unit selects, held through phi2
t0 to t6           digital  out        0 to vdd, thermometer code, valid when phi1e falls
=================  =======  =========  ===================================================

The averaging pointer (module dwa) closes the loop between the two digital groups.

=================  =========  ===================================================
Port               Direction  Function
=================  =========  ===================================================
clk                in         phi1e, the logic registers on its falling edge
rst_n              in         low holds the pointer at unit 0, the loop keeps running
thermometer[6:0]   in         t0 to t6
select[6:0]        out        sel0 to sel6
code[2:0]          out        count of ones in the thermometer code, registered
=================  =========  ===================================================

A thermometer bubble costs one code, never a wrong range, because the pointer counts ones
rather than looking for an edge.

Operating conditions
--------------------

=========================  =========================================================
Condition                  Value
=========================  =========================================================
Supply                     1.71 to 1.89 V (1.8 V typical)
Temperature                -40 to 85 C
References                 vrefp 1.4 V, vrefn 0.4 V, vcm 0.9 V
Full scale                 ±1.0 V differential (vrefp - vrefn)
Clock                      2.56 MHz (lp low) or 640 kHz (lp high), four phases supplied to the IP
Band and oversampling      20 kHz or 5 kHz, 64
=========================  =========================================================

Every testbench drives the pins through the source impedances below, and the results were
measured with them.

=========================  =========================================================
Pins                       Source
=========================  =========================================================
vdd                        1 ohm
vrefp, vrefn, vcm          10 ohm, with 1 nF at the pin
vinp, vinn                 500 ohm each
phi1, phi1e, phi2, phi2e   50 ohm, 1 ns edges (10 to 90%)
lp                         50 ohm, 1 ns edges (10 to 90%)
=========================  =========================================================

Clock phases
------------

Times are taken from the rising edge of a master clock, which the IP itself does not use. The
two main phases never overlap. Each early phase (phi1e, phi2e) falls before its main phase, so
the top plates are let go before the bottom plates and the sampled charge does not depend on
the signal. The selects must be settled before phi2 rises. The testbenches give the logic
2.5 ns from the falling edge of phi1e, which covers its clock-to-output path.

The period T is 390.625 ns at the 20 kHz speed and 1562.5 ns at the 5 kHz speed, and the
phases keep the same gaps in nanoseconds at both.

=======  ==========================  ================  ===============  ====================================================
Phase    Rises                       Falls at 20 kHz   Falls at 5 kHz   Use
=======  ==========================  ================  ===============  ====================================================
phi1     0                           187.3 ns          773.3 ns         input and v1 sampled, quantizer decision
phi1e    0                           184.3 ns          770.3 ns         top plates to vrefn, logic clock on its falling edge
phi2     T/2 (195.3 or 781.3 ns)     382.6 ns          1554.5 ns        integration, DAC driven
phi2e    T/2                         379.6 ns          1551.5 ns        top plates to the summing nodes
=======  ==========================  ================  ===============  ====================================================

Choosing and changing the speed
-------------------------------

lp is static within a speed. To change speed, the host changes lp and the clock's period
together at a rising edge of phi1 and keeps the phase gaps above. The bias reaches its new
current within about 0.15 us, inside the first phi1, so the loop carries on without a reset,
and the weighted mean of the codes after either change stays within the tracking row (the
speed-change rows of the results).

Corners
-------

Each row of the results is judged at the four corners below unless its notes name fewer, at the
20 kHz speed and again with lp high at the 5 kHz speed. The
three crossings, where process, supply, temperature and passives are taken against each other,
are run outside CI and reported on the Crossings page.

==========================  =======  ======  ===========  ========================
Corner                      Process  vdd     Temperature  Resistors and capacitors
==========================  =======  ======  ===========  ========================
tt                          tt       1.8 V   27 C         typical
ss_hot                      ss       1.71 V  85 C         high
ss_cold                     ss       1.71 V  -40 C        high
ff_cold                     ff       1.89 V  -40 C        low
cross_slow_cold             ss       1.71 V  -40 C        low
cross_fast_hot              ff       1.71 V  85 C         low
cross_fast_passives_high    ff       1.89 V  -40 C        high
==========================  =======  ======  ===========  ========================

Results
-------

.. include:: results.rst

The table holds the figures of the |run|, a whole sign-off run of the modulator and of the
drawn int1_caps array.

Min and Max are taken over the corners at which a row was run, and Typ is the value at tt.
Where a row has several conditions (the input level of the tracking rows, the supply ramp of
the start-up row), Typ is the worst of them at tt. A mismatch row gives mean - 3 sigma and
mean + 3 sigma of 30 samples at tt as its Min and Max, and their mean as Typ. Stretch rows are
goals and gate nothing, and rows marked own are our own, set against the design's budgets. A
row marked open stands in the pending list of the sign-off, and "not run" means that the run
gave no figure for it.

The Source column tells where a figure comes from. The first integrator's capacitors (int1_caps)
are the extracted layout wherever they appear, and every other block is its schematic with
estimated wire loads. The int1_caps sign-off simulates the extracted array with only its DAC
switches and gating beside it, as schematics. Rows of the
real-number model come from the model with its parameters taken from the block testbenches at
each corner, and the agreement row compares the model with the transistors of the whole
modulator at +50% of full scale, both run by the track testbench on the same corner.

Some figures are estimates. ngspice's devices are silent in a transient, so OTA1's noise at the
modulator input comes from a .noise analysis of OTA1 in its phi2 configuration (Design notes,
section Noise estimate), and the model's noise sequences are sized from such estimates. The
model's unit mismatch is one fixed-seed draw at 3 sigma of the PDK's MIM matching (Design
notes, section Real-number model). Its SNDR is the lowest peak over eight fixed noise seeds,
and it is only as good as those inputs.

Plots
-----

.. figure:: spectrum.png

   Output spectrum of the real-number model at tt at its peak input level, on the noise seed
   whose peak is lowest, made by doc/plots.py from the |run|.

.. figure:: sndr_levels.png

   SNDR of the real-number model against input level at tt and at its worst corner, at the
   20 kHz speed over 0 to 20 kHz and at the 5 kHz speed over 0 to 5 kHz, each on its lowest
   noise seed, with the specification's limit, made by doc/plots.py from the |run|.

.. figure:: ota1_loop.png

   OTA1's differential loop gain and phase in phi2 at tt, crossover marked, made by
   doc/plots.py from the |run|.

.. figure:: layout.png

   The drawn int1_caps array, common-centroid MIM units inside a ring of dummies, made by
   layout/picture.py from the GDS that layout/int1_caps.tcl draws.
