===================================================
OTA: gate-leakage replica at the wrong gate voltage
===================================================

1. Observation
--------------

The first cancellation scheme fed the gate current of a 1/20 replica input
device into a diode-connected long nMOS at vss and mirrored it with nMOS
sinks at inp and inn. In the closed-loop test network at tt the diode sat at
12 mV, the sinks took 231 pA more than the inputs leaked, and both inputs
fell to 24 mV with the input pair out of saturation.

2. Cause
--------

At 1 to 20 pA the diode-connected nMOS is close to its zero-bias leakage, so
the replica gate sits near vss instead of at the input common mode. Its
drain-gate voltage then differs from the input pair by about 0.3 V. The gate
current depends on that voltage through the drain overlap term (at mos_ff a
35 um device at 1 uA leaks 787 pA per 700 um at a drain-gate voltage of 0 V
and 1725 pA at 0.33 V). The mirror also worked with a drain-source voltage of
a few millivolts, where the ratio follows every millivolt of offset.

3. Fix
------

A servo (replica and a half-size pair on inp and inn sharing one tail)
holds the replica gate rg at the input common mode. The sinks are pMOS with
sources on inp and inn and gates on the servo output, and the reference Mgd
has its source on rg, so sinks and reference see the same terminal voltages
and stay saturated. The residual is still -35 pA at fast_hot and +31 pA at
mos_ff, 1.08 V, 0 C, set by the servo offset and the replica drain voltage.
