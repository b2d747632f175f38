================================================
OTA: common-mode margin in reset with cascodes
================================================

1. Observation
--------------

With the first stage cascoded, the common-mode phase margin in reset (rst
high, inputs tied to the opposite outputs through 5 kOhm) fell to 40 to 54
degrees at tt, mos_ff 85 C and mos_ff 0 C, while the margin in normal
operation stayed above 60 degrees (scratch bench stab.sp, RST=1). The margin
in reset depended on the input cascode width, as the table shows (Rz 140
um, cmc units 1.5 um square).

=====================  ==============  ==============
Input cascode w (um)   tt (degrees)    fast_hot (deg)
=====================  ==============  ==============
80                     49.6            41.3
40                     54.0            50.6
28                     60.9            61.3
=====================  ==============  ==============

Going from 10 to 8 Miller capacitor units lowered the margin in reset by a
further 10 degrees at every corner.

2. Cause
--------

In reset the input common mode follows the output common mode. The current
that charges the tail node then leaves the input devices and enters the
first-stage outputs, where the Miller capacitors turn it into a path from
output to output whose gain is about the ratio of tail capacitance to Cc.
The path is weakest when the input devices are near the edge of saturation,
which is why a narrow cascode, with a higher source voltage, helps. The
mechanism was inferred from these trends and was not isolated further.

3. Fix
------

The input cascodes are 28 um wide. Rz was lengthened from 140 um to 190 um,
which moves the zero down and adds lead in reset, and the cmc units and the
cmfb diode were reduced to 1.2 um by 1.2 um to keep the cmc pole high. The
lowest common-mode margin is now 60.9 degrees (fast_hot, reset) and the
lowest differential margin 94.1 degrees (fast_hot). Note that a longer Rz
costs common-mode margin in normal operation (61.7 degrees at slow_cold).
