Reference current spread over the corners
=========================================

Seen
----

The vbp unit current (4u/2u, drain at 0.5 V) was 0.97 uA at tt, 0.74 uA at
slow_cold and 1.39 uA at fast_hot. This is -26% and +39%, against a target of
1 uA within 25%.

Cause
-----

In weak inversion the beta multiplier gives Ut ln(4) / R. Between 0 C and 85 C
this current rises by 31%, and the rppd corners add 22% more. The supply adds
about 9% and the process about 7%. The slow and fast corners pair all of these
in the same direction.

Fix
---

None yet. The reference branch stays above 1 uA at every corner (1.46 uA at
slow_cold), so the startup_current row is met. Bringing the spread inside 25%
needs a current that falls with temperature added to the PTAT branch, and a
cascode on xm2 to remove the supply term.
