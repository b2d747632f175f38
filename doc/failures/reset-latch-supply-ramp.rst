=====================================================
Reset: the outputs and inputs latch at vdd in reset
=====================================================

1. Observation
--------------

The function deck with the supply ramped in 1 ms instead of 10 us
(``signoff sim signoff/eggmar.toml powerup --corner slow_cold --at
tramp=1m``, extracted core, other blocks as schematics) leaves no output
after release: the readout finds an in-phase amplitude of -2.3 uV against
0.2 V. The run that starts with the OTA inputs and outputs held at vdd
while its operating point is solved, then resets for 100 us and releases
(``latched_start``, slow_cold), gives the same. Both runs read 39.88 dB at
slow_cold with the fix below.

2. Cause
--------

In reset the pseudo-resistor switch tied each OTA input to the opposite
output. The common-mode gain from the inputs to the outputs is positive
(inputs up, less pair current, first-stage outputs down, second stage off,
outputs up), so the switches closed a positive common-mode loop, which the
CMFB holds only while the tail source and the pair conduct. A slow supply
ramp lets the outputs rise ahead of the bias, the inputs follow them, the
tail reaches vdd and the input pair turns off. The fixed first-stage loads
then pull the first-stage outputs low, the outputs stay at vdd and reset
holds the state. After release the null saturates, but its sinks hold the
inputs only at about 1.02 V against the pseudo-resistors, which fall to
megohms with their common node near vdd. This is the second state of the
note on the null's latched state, entered through reset.
