==================================================
Held benches: .ac solves its own operating point
==================================================

1. Observation
--------------

The first planted fault for the model row made gd, the gate of the second
crossed input switch, an and2 where a nor2b belongs. In phase 1, which the
held benches hold, gd is low either way. On a patched copy the model bench
read a gain error of 15.7 dB at tt, but in the clean-clone CI run of commit
1998009 the faulted model bench stopped at slow_cold. solve.ctl had found the normal operating point at its
second gmin, with the inputs 20 mV above vocm, yet the .ac run that followed
read a closed-loop gain of 0.001 at 20 kHz with a phase of -167 deg. Its own
operating point had passed through source stepping into a dead state. A
crash is no catch, so the faults check failed.

2. Cause
--------

Every .ac and .noise run in ngspice solves the operating point again from
the start. The gmin that solve.ctl leaves set steers it to the same state
only while the solver takes the same path. Another cell in the netlist, even
one at the same logic level, changes the matrix and so the path. The clean
design reaches the normal state in every held run at every corner.

3. Fix
------

The planted fault was changed to one that leaves the DC matrix as it is: the
clock generator's delay capacitors a hundred times too large. The held runs
then solve exactly the clean operating point, the model keeps its
parameters, and the transistor gain falls by 0.34 dB at slow_cold and 0.20 dB
at tt (model bench on a patched copy). A held bench whose .ac lands in a
dead state still fails loudly, because its gain, margin or noise figure is
then far outside its row, but it is not solved again.
