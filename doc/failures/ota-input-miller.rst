=====================================================
OTA: input gate-drain overlap multiplied by the stage
=====================================================

1. Observation
--------------

The closed-loop gain of the whole circuit was 39.03 dB at tt against 40 dB
(function bench). In the run deck of the stability bench the OTA gain was
2884 at 1 kHz, and the feedback factor, taken as the OTA input differential
over the output differential, was 1/290. The capacitors alone give about
1/129, so the loop gain was near 10 at 1 kHz and 8 at 20 kHz.

2. Cause
--------

Each input device (w = 700 um) has about 0.2 pF of gate-drain overlap
capacitance. Its drain was the first-stage output, which swings about 80
times the input, so the overlap appeared as some 16 pF across the input
node. The PSP operating-point value cgd leaves out the overlap, which is
why the op-point capacitances did not show it.

3. Fix
------

A pMOS cascode with its gate at vss is placed between each input device
and the first-stage output. The input drains now move only by the ratio of
input to cascode transconductance, and the feedback factor at 20 kHz rose
to the values below (stability bench run deck, same probe).

=============  ====================  ====================
Corner         Before                After
=============  ====================  ====================
tt             1/293                 1/138
slow_cold      not measured          1/132
fast_hot       not measured          1/150
=============  ====================  ====================

With the nMOS load cascodes added at the same time, the closed-loop gain
became 39.91 dB at tt.
