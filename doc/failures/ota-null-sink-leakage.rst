======================================================
OTA null: nMOS sinks leak more than they must remove
======================================================

1. Observation
--------------

The first null sinks were 0.15u/10u nMOS with their sources on vss. At
fast_hot the inputs fell to 0.22 V, 0.56 V below vocm, with the null
amplifier output at 0 V (scratch op bench, schematic). A single-device sweep
of the kit model at ff, 85 C, 0.6 V drain gave 1.57 nA at a gate-source
voltage of 0 V and 4.9 nA at 50 mV, against 0.5 pA at ss, 0 C.

2. Cause
--------

At ff and 85 C the sink's subthreshold current with its gate on its source
is larger than the gate current of an input device, so the null cannot turn
it off.

3. Fix
------

The sinks and their reference diode XMd stand on ns, one nMOS diode (one
unit) above vss, so the null amplifier can take their gates below their
sources. ns has a branch of its own. A first try put the sinks on ynb, the
drain of the load bias diode, and the null current then raised the load
bias. That closed a positive loop through the first stage and gave the
latched state of ota-null-latched-state.rst at tt.
