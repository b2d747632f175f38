=================================================
OTA: leakage sinks add shot noise at fast_hot
=================================================

1. Observation
--------------

The closed-loop test network (10 pF input capacitors from 200 Ohm sources,
100 fF feedback capacitors with 1.5 GOhm across them, 2.22 pF loads) was run
in .noise at 20 kHz with the choppers absent. The input-referred noise
below compares the real sinks with ideal noiseless current sinks of the same
DC value.

=========  ================  ===================  ==================
Corner     With sinks        With ideal sinks     Added by sinks
=========  ================  ===================  ==================
tt         11.3 nV/rtHz      10.4 nV/rtHz         4.5 nV/rtHz
fast_hot   22.7 nV/rtHz      13.1 nV/rtHz         18.5 nV/rtHz
=========  ================  ===================  ==================

2. Cause
--------

Each sink has its well at vdd. At fast_hot its source-well junction delivers
about 0.9 nA into the input while the channel removes about 1.5 nA, so the
net 0.37 nA is carried by two full shot-noise currents. A sink current
noise i_n appears at the amplifier input as i_n / (2 pi f Cin), which is
about 0.8 nV/rtHz per fA/rtHz at 20 kHz (i / (2 pi 20 kHz Cin)).

3. Fix
------

Tying each sink well to its own source removes the junction current and
leaves only the net current in the channel, but the sink gate then has to
sit above the input common mode at fast_hot and the replica of the servo
leaves saturation (residual -84 pA in the scratch run).

The replica servo and its pMOS sinks were later replaced by a null loop
closed on the tail of the input pair, with one long nMOS sink per input that
carries only the net current (ota-null-sink-leakage.rst and
ota-noise-fast-hot.rst).
