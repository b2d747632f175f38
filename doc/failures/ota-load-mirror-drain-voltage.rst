==================================================
OTA: load mirror error from cascoded load drains
==================================================

1. Observation
--------------

After the first-stage loads were cascoded, the output common mode of ota
with cmfb settled 74 mV below vocm at mos_ss, 1.08 V, 0 C, and 16 mV below
at tt (scratch closed-loop bench). The fixed loads carried 17.1 uA instead
of 18 uA.

2. Cause
--------

The load drains sit about 0.2 V above ground under the cascodes, while the
plain diode that sets nb sat at its own gate voltage of about 0.36 V. The
difference in drain voltage lowered the load current by 4 % to 5 %. The
cmfb pairs run at 1 uA, so their gain is low, and a 1 uA error moves the
output common mode by about 60 mV.

3. Fix
------

The nb diode is cascoded by Mcn, which has the load-cascode current density
and the same gate, so its drain sits at the load drain voltage. The fixed
loads were first set to 35 half units (17.5 uA), because 18 units left the
output common mode 30 mV to 40 mV high in the scratch bench below (input
common mode set through 1.5 GOhm). In the whole circuit that share left the
outputs low in reset, and the loads are now 36 half units
(ota-input-pair-after-reset.rst).

===========  =========  ======================
Corner       vocm (V)   Output common mode (V)
===========  =========  ======================
tt           0.360      0.345
slow_cold    0.324      0.312
fast_hot     0.396      0.386
===========  =========  ======================
