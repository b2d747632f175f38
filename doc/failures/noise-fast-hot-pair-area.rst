============================================================
Noise: a 525 um2 input pair leaves fast_hot near 30 nV/rtHz
============================================================

1. Observation
--------------

Attempt 4 made each input device 525 um2 instead of 700 um2. XM1 and XM2
were drawn at w = 525 um and l = 1 um in 60 fingers, so each finger stays at
8.75 um, and the replica xrep in the bias went to 26.25 um in 3 fingers to
stay one twentieth of an input device. The pair current stayed at 20 uA a
side.

The table of attempts gives 30.1 nV/rtHz at fast_hot for this attempt,
measured on the design as it stood then, and a rise of 0.1 nV/rtHz at tt and
0.5 nV/rtHz at slow_cold. For this note the change was applied again to
commit 501e29c and run at fast_hot only. It gives 29.9 nV/rtHz against
30.6 nV/rtHz for the same commit unchanged, still above the limit of
25 nV/rtHz.

2. Cause
--------

2.1 Split by device group
~~~~~~~~~~~~~~~~~~~~~~~~~

The split by device group at fast_hot is below, before the factor of 1.11,
in nV/rtHz. Each group is both sides together.

==================================  ==============  ==============
Group                               700 um2         525 um2
==================================  ==============  ==============
input pair                          23.5            22.8
null sinks                          8.3             8.6
first-stage loads                   8.2             7.9
pseudo-resistors                    6.9             6.9
cmc units                           4.1             4.0
input chopper                       1.6             1.6
the rest                            1.7             1.7
total                               27.6            27.0
total times 1.11                    30.6            29.9
==================================  ==============  ==============

Both columns are estimates from .noise on the schematic, with the choppers
held in phase 1. Each comes from ``signoff sim
signoff/crossings/crossings.toml noise_devices --schematic --corner fast_hot
-j 1`` in a worktree of commit 501e29c, the second with the change above.
The extracted core was not run, because its layout still holds the 700 um2
devices. Keeping xrep at 35 um moved the total by less than 0.1 nV/rtHz.

The operating point of the input devices at fast_hot is below, from
``signoff sim signoff/eggmar.toml headroom --schematic --corner fast_hot
-j 1`` on the same two trees.

==================================  ==============  ==============
Figure                              700 um2         525 um2
==================================  ==============  ==============
gate current per device             131.7 pA        137.3 pA
transconductance per device         609 uS          591 uS
least saturation margin             56.4 mV         56.4 mV
input common mode minus vocm        2.2 mV          2.3 mV
==================================  ==============  ==============

A smaller pair has more 1/f noise and less gate-current shot noise, and at
fast_hot the two nearly cancel, so the pair's share fell by 0.7 nV/rtHz
only. The smaller devices draw slightly more net gate current, which the
sinks carry, so their share rose by 0.3 nV/rtHz.

2.2 Floor of the input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review of the drawn core swept the input pair alone at fast_hot
(Eggmar design review, finding R4-6). The sweep is the review's and was not
run in this project. It covered the ranges below, with the kit's bcs
capacitors and at least 50 mV above saturation.

==================================  ==================================
Parameter                           Range
==================================  ==================================
gate area                           100 um2 to 1,400 um2
channel length                      0.5 um to 4 um
current per side                    5 uA to 40 uA
forward well bias                   0 V to 0.3 V
drain relative to the gate          0.2 V below to 0.2 V above
==================================  ==================================

The best point gave 21.1 nV/rtHz before the factor of 1.11, at 550 um2,
40 uA a side, 0.275 V of forward well bias and the drain at the gate. The
null's sink carries the pair's 317 pA of DC gate current at that point and
adds its own shot noise, so the pair and its sink alone give about
24.5 nV/rtHz, or 27.2 nV/rtHz after the factor of 1.11. The loads and
pseudo-resistors come on top of that.

Moving the drain to the gate is a wash for noise (Eggmar design review,
finding R4-10). It lowers the noise of the gate current but raises its DC
value, and the sink carries the DC current with its full shot noise. The
figures per device at fast_hot are below. Both sources are shot noise, so
the last column adds the device's shot-equivalent noise current to the DC
current of its sink.

=====================  ==========  ====================  ==========
Drain                  DC          Shot-equivalent       Sum
=====================  ==========  ====================  ==========
0.1 V below the gate   225 pA      601 pA                826 pA
at the gate            413 pA      414 pA                827 pA
=====================  ==========  ====================  ==========

3. Fix
------

Not kept. The row stays out of reach at fast_hot, because the best point of
the sweep with its sink already gives 27.2 nV/rtHz before the loads and
pseudo-resistors are added. A lower floor needs a smaller input
capacitance ratio or an input device with less gate tunnelling, which the
kit's sg13_lv devices do not offer.
