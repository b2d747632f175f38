Replica loop loses regulation at fast_hot
=========================================

Seen
----

In the first replica, with its pMOS at vocm and a 1:1 nMOS mirror of 2u/1u,
the operating point at fast_hot put vg at 18 mV and the mirror drain at 13 mV.
The mirror output carried twice the current of its diode, and the replica pMOS
carried half of its target, so the pseudo-resistor came out near 1.1 GOhm
instead of 2 GOhm.

Cause
-----

At mos_ff and 85 C the sg13_lv_nmos devices carry nanoamperes at zero
gate-source voltage. The mirror and the follower sink therefore ran with almost
no gate or drain voltage and left saturation. Making them weaker raised the
mirror diode so far that the replica pMOS lost its drain room at slow_cold.

Fix
---

The replica pMOS and follower sit at a 0.4 vdd tap of the vocm divider, which
gives the replica drain 0.15 V of room at slow_cold. The sink is 0.15u/40u and
the mirror 0.15u/10u, so vg stays near 0.12 V at fast_hot and the follower
sinks stay in saturation. The pseudo_res copies use the same sizes.
