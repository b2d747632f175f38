Output chopper on-resistance at slow_cold
=========================================

Observed
--------

The first chop_out had transmission gates of a 2 um nMOS and a 4 um pMOS
(L 0.13 um). A DC on-resistance sweep over vocm plus and minus 0.15 V gave
6.3 kOhm at 0.47 V, 1.08 V, ss, 0 C, against a limit of 2 kOhm. The same
gates gave 1.3 kOhm at tt and 0.65 kOhm at fast_hot.

Cause
-----

At 1.08 V and 0 C the slow pMOS sees only 0.47 V of source-gate voltage at the
top of the range, which is below its threshold, so it conducts almost nothing.
The nMOS alone carries the signal there with about 0.1 V of overdrive after
body effect. Widening the pMOS from 8 um to 16 um moved the slow_cold figure
by less than 1%.

A second finding came from the same sweep. A 6 um nMOS drawn as two fingers
(ng=2) gave 2.2 kOhm where one 6 um finger gave 1.7 kOhm, because the narrower
fingers have a higher threshold in the kit model.

Fix
---

The nMOS of each gate is 7 um in one finger, which gives 1.39 kOhm at
slow_cold. The pMOS is kept at the same width so that the gate overlap charges
of the two devices cancel at the switching edges.
