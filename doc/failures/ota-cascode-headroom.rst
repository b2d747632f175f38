==============================================
OTA: no headroom for both cascodes at corners
==============================================

1. Observation
--------------

With both first-stage cascodes in place, no sizing kept every first-stage
device 50 mV above its PSP saturation voltage at every corner. The smallest
margins of the final sizing are listed below (scratch bench stab.sp, input
common mode set through 1.5 GOhm, outputs at vocm).

=========================  ======================  ===================
Corner                     Device                  vds - vdsat (mV)
=========================  ======================  ===================
tt                         load cascode Mc3        43
slow_cold                  input device M1         25
fast_hot                   load M3a, M3b           -11
ss, 85 C, 1.08 V           input device M1         -51
ff, 0 C, 1.08 V            load cascode Mc3        30
=========================  ======================  ===================

In reset, with the inputs at the output common mode, M1 is 20 mV to 90 mV
below saturation at every corner. Mcn and Mnb in the load bias run 25 mV to
85 mV below saturation. They only set voltages.

2. Cause
--------

The PSP saturation voltage does not fall below about 0.1 V at 27 C and
0.13 V at 85 C, even in deep weak inversion. The four stacked devices need
at least 0.6 V from the tail to ground, but the tail sits at the input
common mode (0.3 of the supply) plus one input source-gate voltage, which
leaves 0.27 V to 0.31 V between the tail and the first-stage outputs. The
first-stage outputs sit at the driver gate-source voltage (0.31 V at
fast_hot), which is less than the 0.38 V the nMOS pair needs at 85 C. A
narrower driver (w = 4 um, l = 6 um) raised that node by 0.12 V but lowered
the common-mode margin to 33 to 47 degrees.

3. Fix
------

Not fully fixed. The cascode bias follows the nMOS threshold, so the nMOS
margins move together with the driver gate voltage. The open-loop gain is
92 dB at tt and 90 dB at slow_cold but 84 dB at fast_hot and 71 dB at ss,
85 C, 1.08 V, where the input devices leave saturation. A higher input
common mode (vocm) would give the input side the missing room.
