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

Not fixed. The first-stage node sits at the driver gate-source voltage
(0.31 V to 0.42 V), which leaves no room for a cascoded nMOS load with the
present driver. The remaining options are a narrower driver to raise that
node and cascode the loads, or a cross-coupled pair at the first-stage
outputs to cancel part of the load conductance.
