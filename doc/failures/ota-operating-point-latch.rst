===============================================
OTA: second operating point with inputs at vdd
===============================================

1. Observation
--------------

The operating point of ota and cmfb in the closed-loop test network was
found with the outputs at vdd, the inputs near 0.95 V and the tail out of
saturation at mos_ss, 1.08 V, 0 C (and at other corners for some sizes).
ngspice reached it through gmin stepping without a warning in the results.

2. Cause
--------

The feedback resistors tie each input to the opposite output. With the
inputs high the tail leaves saturation, the first-stage outputs fall, the
outputs rise and hold the inputs high. This is a real second state of the
circuit, not only a convergence failure.

3. Fix
------

The scratch benches first solve the circuit with both inputs tied to vocm
through 1 kOhm, then use every node voltage of that solution as a nodeset for
the real network. Benches of ota must do the same or start from the reset
state, and must check that the input common mode is near vocm.
