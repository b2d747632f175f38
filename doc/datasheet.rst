=====================================================
Eggmar chopper instrumentation amplifier, datasheet
=====================================================

1. Description
==============

Eggmar is a capacitively coupled chopper instrumentation amplifier in IHP
SG13G2 for a spin-valve bead-detection bridge. The bridge output is chopped at
20 kHz by four nMOS switches and coupled through 10 pF cap_cmim capacitors
(100 units of 100 fF) into the inputs of a fully differential two-stage Miller
OTA. One 100 fF unit from each input to the opposite output sets the gain to
100. The output chopper demodulates the signal at the OTA outputs into the
2 pF sampling capacitors of the converter that follows, which averages each
chopper half-period from 3 us to 22 us after the edge.

The OTA input pair (700 um2 per device, 20 uA a side) is cascoded so that its
gate-drain overlap sees no first-stage gain, and its nMOS loads are cascoded
for DC gain. A continuous-time CMFB with pMOS difference-difference pairs
holds the outputs at vocm, 0.3 of the supply. Follower-biased pMOS
pseudo-resistors of 1.5 GOhm to 3 GOhm across the feedback capacitors give
the OTA unity DC feedback. The sg13_lv input devices leak 0.04 nA to 0.33 nA
out of each gate, more than the pseudo-resistors can carry, so a servo in the
OTA holds a 1/20 replica of an input device at the input common mode and sinks
its mirrored gate current at each input. A beta multiplier with rppd and a
start-up circuit biases every block.

2. Pins
=======

The top level ccia has the pins below.

============  =========  ======================================================
Pin           Direction  Function
============  =========  ======================================================
vdd, vss      supply     1.08 V to 1.32 V
inp, inn      input      bridge output, common mode 0 V to 0.3 V
outp, outn    output     demodulated output, each loaded by 2 pF
clk           input      20 kHz chopper clock, phase 1 while high
rst_n         input      active low, shorts the feedback capacitors
vref          input      100 mV self-test reference
st_short      input      shorts the inputs (both input capacitors on inp)
st_inj        input      injects 100 mV steps on one unit per side
============  =========  ======================================================

3. Operation
============

3.1 Normal mode
---------------

rst_n must be held low while the supply ramps and for 100 us after it. In
reset the pseudo-resistor switches short each feedback capacitor and the OTA
shorts its own outputs and first-stage outputs, so only its common-mode loop
runs and both inputs settle at the output common mode. Once rst_n is released
the output follows 100 times the bridge signal, and OTA offset and 1/f noise
appear only as a ripple at 20 kHz.

3.2 Self-test
-------------

eggmar_seq runs the self-test from its start input: it asserts st_short,
waits 8 chopper cycles, asserts st_inj for 16 cycles, releases st_inj, waits 4
cycles and releases st_short. While st_inj is high the bottom plate of one
unit capacitor per side is switched between vss and vref in step with the
chopper, which carries the charge of a 1 mV input. The output reads 100 mV
above its level during the input short.

4. Electrical characteristics
=============================

The table lists every row of the specification and the project's own rows,
from ``signoff run signoff/eggmar.toml`` on the schematic (transistor netlists
with estimated junction areas and wire loads, no extracted layout) at tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot (ff,
1.32 V, 85 C, passives bcs). Worst is the worst value over the corners.

RESULTS_TABLE

Noise is an estimate from .noise with the choppers held in phase 1, at
20 kHz, times 1.11 for folding, because ngspice has no periodic noise
analysis. The bridge resistors are included, the spin valve's Hooge noise is
not, since in operation it lies at base band with the signal.

5. Plots
========

The plot below shows the demodulated output of the function bench at tt
(schematic, ``make plots``), with the samples inside the converter window.

.. image:: img/function_tt.png

6. Open items
=============

Every row that is not met and every part that is not built yet stands in
signoff/pending with its reason. The main ones are the noise at fast_hot,
where the shot noise of the gate-leakage sinks dominates, the self-test
output at fast_hot, the real-number model, the sequencer's bench and flow,
the drawn core and the planted faults.
