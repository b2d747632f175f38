=========================================================
OTA: DC gain limited by nMOS output conductance
=========================================================

1. Observation
--------------

The open-loop gain of ota with cmfb, 2.22 pF per output and 100 fF to the
AC-grounded inputs, is 67 dB to 69 dB at every corner against the 86 dB
target (scratch bench ol.sp, DC feedback through 1e12 H).

2. Cause
--------

The sg13_lv_nmos output conductance stays high for long channels. At 1 uA
and a drain voltage of 0.3 V to 0.45 V the ratio gds/Id is 0.26 to 0.32 per
volt at l = 4 um and still 0.16 to 0.23 per volt at l = 16 um (gm/gds 35 to
62). The first-stage loads (gds about 6 uS against 1.3 uS for the input
pair) and the second-stage drivers set the gain, each stage giving about
34 dB. Moving loads and drivers to l = 8 um gave 70 dB to 72 dB but dropped
the common-mode phase margin to 32 to 43 degrees through the larger
first-stage node capacitance.

3. Fix
------

Both sides of the first stage are cascoded: pMOS cascodes with the gate at
vss above the input devices and nMOS cascodes on the loads, biased from a
0.5 uA branch that follows the nMOS threshold. The loads moved to W/L = 1
per uA (saturation voltage near 0.13 V) and l = 8 um for 1/f. The open-loop
gain is now 92 dB at tt, 90 dB at slow_cold and 94 dB at mos_ff, 0 C, 1.08
V. It stays below target at fast_hot (84 dB) and at mos_ss, 85 C, 1.08 V
(71 dB), where the stack runs out of headroom (ota-cascode-headroom.rst).
