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
