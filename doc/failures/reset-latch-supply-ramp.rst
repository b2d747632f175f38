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
megohms with their common node near vdd. This is the state of the note
'OTA null: a second state with the outputs at vdd', entered through reset.

3. Fix
------

In reset each input is clamped to vocm instead of to an output, by the
nMOS switch of the pseudo-resistor and a pMOS beside it (gate on rstb from
the clock generator), so no loop passes through the inputs in reset. The
nMOS pulls an input up from vss. Pulling down from vdd its gate drive is
only vdd less vocm with the body effect of vocm, so the pMOS, with the
input itself as its source, takes that direction. The nMOS alone did free
the latched start at slow_cold on the schematic (40.01 dB), so the pMOS is
margin for the corners that vocm moves up.

The pMOS gate overlap tunnels into the input, which the pseudo bench reads
as resistance, because it sweeps the input 0.2 V from vocm: with the pMOS
0.5 um by 0.13 um the least V/I at fast_hot fell from 1.88 GOhm to
1.23 GOhm, independent of length, and at 0.15 um by 0.72 um it is
1.67 GOhm. In the circuit the input stays within a few millivolts of vocm
and the null removes the few picoamperes.

With the fix (``signoff sim`` of each bench at every corner, extracted
core, other blocks as schematics), the power-up runs with 1 us and 1 ms
ramps and the latched start read 39.871 dB, 39.876 dB and 39.901 dB at
tt, slow_cold and fast_hot. The common-mode margin in reset is now that of
the CMFB loop alone, 55.7, 62.3 and 48.9 deg (limit 45), and the noise
reads 23.86, 21.96 and 29.67 nV/rtHz, as before. The planted fault
reset_clamp_on_output, which wires both clamp devices to the opposite
output, leaves the latched start without output at slow_cold.
