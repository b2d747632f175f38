==================================================
OTA null: a second state with the outputs at vdd
==================================================

1. Observation
--------------

With the first null amplifier (one 1 uA tail, output current at most 1 uA),
the operating point of the held benches landed at slow_cold and at ss,
85 C, 1.08 V on a state with both OTA outputs at vdd, the first-stage outputs
near 0 V, the inputs 0.3 V to 0.5 V above vocm and the null at its limit of
20 nA per sink (scratch op bench, schematic). A nodeset at the normal levels
did not steer the solver away from it.

2. Cause
--------

The pseudo-resistors fall from gigaohms to a few megaohms when their common
node is near vdd, so the outputs at vdd pushed more current into the inputs
than the null could remove. The inputs then starved the input pair through
its tail, the fixed loads pulled the first-stage outputs low and the outputs
stayed at vdd. The state is real, and reset leaves it, but a bench that
solves an operating point can land on it. The default gmin of 1 pS from
every node to ground also steered gmin stepping towards it, because the
inputs are gigaohm nodes.

3. Fix
------

The null amplifier has a two-unit tail on each side with XRd (100 kOhm)
between the sources, so its transconductance stays near 1/XRd while its
output reaches 4 uA. The held benches set gmin to 1e-14 S and steer the
inputs, outputs, tail and nul to their normal levels. The same operating
point is then found from normal and from latched nodesets at all eight
corners and crossings (scratch op benches, schematic). With a 1050 um2 input
pair the state came back at slow_cold, so the pair stays at 700 um2.
