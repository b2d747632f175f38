======================================================
OTA: input pair out of saturation after reset release
======================================================

1. Observation
--------------

At fast_hot the demodulated gain was 39.62 dB at 1 kHz and fell with signal
frequency (39.80 dB at 200 Hz, 39.52 dB at 2 kHz). The selftest output was
96.4 mV against a 97 mV limit. The held-chopper .ac gain was 39.84 dB, so the
linear loop was not at fault.

A scratch transient with the choppers held, started from power-up, applied a
20 kHz square wave of 2 mV peak 195 us after reset release. The mid-phase
output was 6.1 % below the ideal 100 at first and 2.4 % below after 1.9 ms,
still rising. The same bench started from the operating point gave 2.1 %,
and tt gave 1.8 %.

2. Cause
--------

The input pair runs in weak inversion with a source-drain voltage of only
about 1.6 thermal voltages at fast_hot. Its drain sits one cascode
source-gate voltage above vss, so that voltage does not follow the input
common mode, while the tail does. With 17.5 uA in the fixed loads, the cmc
units had to carry 2.5 uA instead of their nominal 2 uA. The weak cmfb loop
then left the outputs 25 mV below vocm, and reset copied that level onto the
inputs. After release the inputs drift up slowly (about 35 mV/ms at
fast_hot, driven by the residual gate leakage through the pseudo-resistors),
so the gain measured in the first millisecond depended on when it was read.
The following table gives the fast_hot operating points.

====================  ============  ===========  =====================
Case                  Input CM (V)  Tail (V)     Input pair Vsd (mV)
====================  ============  ===========  =====================
17.5 uA, release      0.370         0.606        50
17.5 uA, +600 us      0.392         0.623        66
17.5 uA, settled      0.496         0.720        164
18 uA, release        0.419         0.655        99
====================  ============  ===========  =====================

At tt the source-drain voltage at release was 73 mV. The signal current
splits between the cascode and the output conductance of the input device,
and at 50 mV the loss in first-stage transconductance is large enough to
double the closed-loop error. A wider cascode (56 um) only cut the square
wave error to 2.7 %, and tying the cascode bulk to its source made it worse.

3. Fix
------

The fixed loads were raised to 36 half units (18 uA), so the cmc units carry
their nominal 2 uA and the outputs, and with them the inputs at release, sit
at or slightly above vocm. The following table lists the results with the fix.

==========  ========================  ==============  ==============
Corner      Gain 200/1k/2k Hz (dB)    Selftest (mV)   Input shift at
                                                      600 us (mV)
==========  ========================  ==============  ==============
tt          39.98 / 39.98 / 39.96                     +25.8
slow_cold   39.98 / 39.98 / 39.96                     +25.8
fast_hot    39.91 / 39.89 / 39.86     98.8            +44.4
==========  ========================  ==============  ==============

Note that the settled input common mode at fast_hot is about 0.10 V above
vocm with or without the fix. It is reached only tens of milliseconds after
reset, so the 600 us reading does not show it.
