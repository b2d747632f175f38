================================================================
Noise: the null loop on the tail leaves fast_hot at 33 nV/rtHz
================================================================

1. Observation
--------------

Attempt 1 replaced the first cut's replica servo, whose wide pMOS sinks had
their wells at vdd, with a null loop closed on the tail of the input pair. The
null amplifier outside the core compares the tail with vt and drives the sink
diode XMd through nul. Each input loses its net gate current through one
0.15u/10u nMOS sink in weak inversion (XMnp, XMnn), and the sinks stand on ns,
one nMOS diode above vss. The design of this attempt is commit bd01b7d.

The noise row fell from 54.4 nV/rtHz to 33.0 nV/rtHz at fast_hot, against a
limit of 25 nV/rtHz. The table of attempts records the row as met at tt and
slow_cold, which were not run again for this note.

2. Cause
--------

The split by device group at fast_hot is below, before the factor of 1.11,
in nV/rtHz. Each group is both sides together. The first column is commit
bd01b7d as it stands. The second has the pseudo-resistor gate bias of
attempt 2 (xq7 in the bias at l = 80 um, about 2 nA at tt instead of 4 nA),
which reproduces the 33.0 nV/rtHz of the table of attempts. The commit alone
gives 33.5 nV/rtHz.

==================================  ==============  ===================
Group                               bd01b7d         with 2 nA on xq7
==================================  ==============  ===================
input pair                          23.7            23.7
null sinks                          14.0            13.8
first-stage loads                   7.9             7.9
pseudo-resistors                    8.4             6.7
cmc units                           3.9             3.9
input chopper                       1.6             1.6
the rest                            1.8             1.8
total                               30.2            29.7
total times 1.11                    33.5            33.0
==================================  ==============  ===================

Both columns are estimates from .noise on the schematic, with the choppers
held in phase 1. Each comes from ``signoff sim
signoff/crossings/crossings.toml noise_devices --schematic --corner fast_hot
-j 1`` in a worktree of commit bd01b7d, the second with xq7 changed there.
The per-device bench, its grouping script and its configuration entry came
later, so today's copies were added to the worktree with three changes.
The operating point is solved by a single op, as the commit's own noise
bench does, because the retry loop of today's bench needs files that the
commit lacks. The reset level source was left out, because the commit ties
rst_n to vdd in the held bench. A print of the output common mode was
added, and it came out at 0.81 V with vdd at 1.32 V, so neither run sat in
the latched state. The commit's own
noise bench (``signoff sim signoff/eggmar.toml noise --schematic --corner
fast_hot``) gives the same 30.2 nV/rtHz before the factor.

The pair contributes most of the total through the shot noise of its own
gate tunnelling current and its 1/f noise. Each sink carries the pair's net
DC gate current and adds that current's full shot noise. A sink current
noise i_n appears at the input as i_n / (2 pi f Cin), which is about
0.8 nV/rtHz per fA/rtHz at 20 kHz. The gain over attempt 0 comes from the
nMOS sinks carrying only the net current, where the first cut's pMOS sinks
carried a junction current and an opposing channel current (failure note
'OTA: leakage sinks add shot noise at fast_hot').

3. Fix
------

The null loop was kept, and the row stayed unmet. The next attempt cut the
gate current itself, which lowers both the pair's and the sinks' shot noise
(failure note 'Noise: forward well bias on the input pair leaves fast_hot at
30.8 nV/rtHz').
