* ==============================================================================
* bridge.sp   Bench sensor: spin-valve Wheatstone bridge
* ==============================================================================
* The spin valve sits at the bottom of the left branch. Its change of
* resistance times the 1 mA excitation appears as v(sig), so the differential
* bridge output is exactly v(sig).

.subckt bridge inp inn sig hooge=1.04e-8

* excitation, 1 mA a branch
iexc_left  0 top_left  1m
iexc_right 0 top_right 1m

* left branch
rtop_left  top_left inp 54
nvalve     inp valve    spinvalve_model
esignal    valve 0 sig 0 1

* right branch
rtop_right top_right inn 54
rbottom    inn 0 54

.model spinvalve_model spinvalve r0=54 hooge={hooge}
.ends bridge
