Follower gate leakage offsets the pseudo-resistor
=================================================

Seen
----

A DC sweep of V(a) - V(b) at fast_hot, with b at vocm and rst low, showed
2.4 pA into a at zero voltage. V/I was 1.66 GOhm at -20 mV against 2.56 GOhm
at +20 mV, and it falls towards zero for smaller voltages.

Cause
-----

The gate of the follower xmf is the common source node. With its drain at vdd
its gate-drain tunnelling current was 5 pA at fast_hot, and it can only be
supplied through the pseudo-resistor halves.

Fix
---

The follower drain is fed through the diode-connected pMOS xmd (0.15u/10u),
which lowers the gate-drain voltage by about 0.3 V. The leakage fell to 1.5 pA
at fast_hot and 0.07 pA at tt, and the replica carries the same diode so that
the follower bias still matches. The remaining offset is about 0.6 pA into a
at fast_hot.
