===================================================
Noise: the fast_hot corner stays above 25 nV/rtHz
===================================================

1. Observation
--------------

The noise row (input noise at 20 kHz with the choppers held, times 1.11 for
folding, an estimate from .noise) is met at tt and slow_cold and missed at
fast_hot in every attempt below. Each figure comes from ``signoff sim
signoff/eggmar.toml noise --corner fast_hot`` on the schematic, with the rest
of the design as it stood at that attempt. The extracted figures of the final
design are in the datasheet.

========  ===========================================================  ============
Attempt   Change at fast_hot                                           Noise
========  ===========================================================  ============
0         first cut: replica servo, wide pMOS sinks with wells at vdd  54.4
1         null loop on the tail, one 0.15u/10u nMOS sink per input     33.0
2         input pair well at wb, 0.19 V to 0.24 V of forward bias      30.8
3         input pair at 24 uA a side instead of 20 uA                  30.8
4         input pair of 525 um2 instead of 700 um2                     30.1
5         first-stage loads of twice the area                          30.5
========  ===========================================================  ============

Attempts 3 to 5 were not kept. Attempt 3 took the saturation margin below
50 mV at slow_cold and fast_hot and gained nothing at fast_hot. Attempt 4
raised tt and slow_cold by 0.1 and 0.5 nV/rtHz, which must close with margin.
Attempt 5 gained 0.3 nV/rtHz for 9,000 um2 of gate area.

Attempts 1, 2 and 4 each have a failure note of their own with its change,
its split by device group at fast_hot and the run behind it:

- 'Noise: the null loop on the tail leaves fast_hot at 33 nV/rtHz'
- 'Noise: forward well bias on the input pair leaves fast_hot at 30.8 nV/rtHz'
- 'Noise: a 525 um2 input pair leaves fast_hot near 30 nV/rtHz'

Their figures were made again with the per-device bench. Attempt 1 gives
33.0 nV/rtHz only with the pseudo-resistor bias of attempt 2, and attempt 4,
applied to the current design, gives 29.9 nV/rtHz.

2. Cause
--------

The split of the kept design by device group at fast_hot, before the factor
of 1.11 (``make noise-groups``, schematic), is below. Each group is both
sides together.

==================================  ==============
Group                               nV/rtHz
==================================  ==============
input pair                          23.5
null sinks                          8.3
first-stage loads                   8.2
pseudo-resistors                    6.9
cmc units                           4.1
input chopper                       1.6
the rest                            1.7
total                               27.6
==================================  ==============

At fast_hot the input pair's own gate-current shot noise is as large as its
1/f and channel noise together, and it grows with the pair's area while 1/f
falls with it, so attempts 4 and 5 of the original 700 um2 move the total by
less than 1 nV/rtHz either way. The sinks carry the net DC gate current after
the drain-overlap current has cancelled part of it, which is the least any
DC null can carry. Without sinks, loads, pseudo-resistors and the rest, the
pair alone gives 23.5 times 1.11, 26.1 nV/rtHz. The best input pair of the
design review's sweep gives about 27.2 nV/rtHz with its sink, as the note
on attempt 4 describes. The floor of this architecture at fast_hot is
therefore about 26 nV/rtHz to 28 nV/rtHz, in line with the estimate of
25 nV/rtHz to 30 nV/rtHz, and the row cannot be met by sizing alone.

3. Fix
------

Not fixed. The row stays in signoff/pending, unmet, with its best figure.
A lower floor needs a smaller input capacitance ratio or an input device
with less gate tunnelling, which the kit's sg13_lv devices do not offer.
