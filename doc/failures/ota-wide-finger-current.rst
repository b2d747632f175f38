=============================================
OTA: wide pMOS fingers lose current per width
=============================================

1. Observation
--------------

The leakage replica servo settled with the replica gate 110 mV below the
servo pair on the inputs, yet both sides carried the same current. A
single-device sweep of sg13_lv_pmos at mos_ff, 85 C, l = 1 um, source 0.616 V,
gate 0.396 V and drain 0.30 V showed the current per micron of width against
finger width below.

======================  ==========================
Finger width (um)       Drain current (nA per um)
======================  ==========================
10                      35.6
17.5                    30.4
25                      8.9
35                      1.8
50                      0.55
======================  ==========================

2. Cause
--------

The model current density falls steeply above a finger width of about
17 um. The first input pair used 35 um fingers and the servo pair 17.5 um
fingers, so devices meant to share one current density did not.

3. Fix
------

Every pMOS in the input pair, the replica and the servo pair uses 8.75 um
fingers (input pair w = 700 um, ng = 80). Matched devices must share the
finger width, not only W/L.
