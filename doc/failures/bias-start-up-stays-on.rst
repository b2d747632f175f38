Start-up device stays on after start
====================================

Seen
----

With the beta-multiplier core made wide for weak inversion, an operating point
at tt left the start-up node at 0.24 V (0.33 V at 0 C), so xk3 kept pulling
current out of vbp. The vbp unit current then hardly moved between 0 C and
27 C, which hid the real temperature dependence.

Cause
-----

The start-up pull-down xk2 and the pull-up xk1 were driven from the core diode
node n1. Once xm1 was wide its gate sat near 0.2 V, too low for xk2 to
overcome xk1.

Fix
---

xk2 is driven from vbn (the xm6 diode, about 0.3 V) and is 2u/0.5u. The gate of
xk1 is at the half-supply tap of the vocm divider, which also cut its idle
current from 134 nA to 28 nA at tt. The start-up node now sits below 10 mV at
every corner once started.
