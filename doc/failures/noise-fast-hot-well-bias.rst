==========================================================================
Noise: forward well bias on the input pair leaves fast_hot at 30.8 nV/rtHz
==========================================================================

1. Observation
--------------

Attempt 2 moved the well of the input devices XM1 and XM2, and of their
replica xrep in the bias, from the tail to wb. wb is the foot of XRb, one
input source-drain voltage below the tail, so the source-well junction of
each input device is forward biased by 0.19 V to 0.24 V. The same commit
lengthened xq7 in the bias from 45 um to 80 um, which halves the
pseudo-resistor gate bias to about 2 nA at tt, and strengthened the null
amplifier's output. The design of this attempt is commit 091cc4c.

The noise row fell from 33.0 nV/rtHz to 30.8 nV/rtHz at fast_hot, against a
limit of 25 nV/rtHz.

2. Cause
--------

The split by device group at fast_hot is below, before the factor of 1.11,
in nV/rtHz. Each group is both sides together. Attempt 1 is shown with the
same 2 nA pseudo-resistor bias, so the two columns differ by the well bias
and the null amplifier alone.

==================================  ==============  ==============
Group                               Attempt 1       Attempt 2
==================================  ==============  ==============
input pair                          23.7            23.6
null sinks                          13.8            8.6
first-stage loads                   7.9             8.2
pseudo-resistors                    6.7             6.9
cmc units                           3.9             4.2
input chopper                       1.6             1.6
the rest                            1.8             1.8
total                               29.7            27.7
total times 1.11                    33.0            30.8
==================================  ==============  ==============

Both columns are estimates from .noise on the schematic, with the choppers
held in phase 1. The attempt 2 column comes from ``signoff sim
signoff/crossings/noise_devices.toml noise_devices --schematic --corner
fast_hot -j 1`` in a worktree of commit 091cc4c. The per-device bench and
its grouping script came later, so today's copies were added to the
worktree. The configuration entry was put in a file of its own that
includes the sign-off configuration, because the commit's crossing
configuration has no fast_hot corner. In the bench, the operating point is
solved by a single op, as the commit's own noise bench does, and a print of
the output common mode was added. It came out at 0.83 V with vdd at 1.32 V,
which is not the latched state. The
commit's own noise bench (``signoff sim signoff/eggmar.toml noise
--schematic --corner fast_hot``) gives the same 27.7 nV/rtHz before the
factor. The attempt 1 column is described in the failure note 'Noise: the
null loop on the tail leaves fast_hot at 33 nV/rtHz'. A run of commit
bd01b7d with only the null amplifier of this commit gave 30.2 nV/rtHz, as
without it, so the gain is the well bias's.

The forward bias cuts the gate tunnelling current of the input devices.
The sinks carry the net of it, and their share fell from 13.8 nV/rtHz to
8.6 nV/rtHz. The pair's own share moved by 0.1 nV/rtHz only, and the pair
now holds about three quarters of the noise power.

3. Fix
------

The well bias was kept, and the row stayed unmet. A larger pair current
(attempt 3) gained nothing at fast_hot and cost saturation margin, and a
smaller pair is treated in the failure note 'Noise: a 525 um2 input pair
leaves fast_hot near 30 nV/rtHz'.
