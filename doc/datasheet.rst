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

===================================================  ======================================================  ============  =====================  ======
Row                                                  Limit                                                   Worst         Where                  Status
===================================================  ======================================================  ============  =====================  ======
Closed-loop gain, 2 mV peak, 200 Hz to 2 kHz         39.5 to 40.5 dB                                         39.86 dB      fast_hot, 2 kHz        met
Whole circuit from power-up, 1 kHz (tt)              39.5 to 40.5 dB                                         39.98 dB      tt                     met
Whole circuit from power-up, 1 kHz                   39.5 to 40.5 dB                                         39.89 dB      fast_hot               met
Input noise at 20 kHz, times 1.11 (estimate)         at most 25 nV/rtHz                                      54.4 nV/rtHz  fast_hot (25.6 at tt)  missed
Residual input offset, mean and 3 sigma, 30 samples  within 100 uV                                           4.6 uV        tt                     met
Differential phase margin, choppers held             at least 55 deg                                         97.6 deg      fast_hot               met
Common-mode phase margin                             at least 45 deg                                         77.7 deg      fast_hot               met
Common-mode phase margin in reset                    at least 45 deg                                         55.3 deg      fast_hot               met
Self-test output                                     97 to 103 mV                                            98.8 mV       fast_hot               met
Supply power at 1.2 V, tt                            at most 100 uW                                          78.7 uW       tt                     met
Pseudo-resistance over +/-0.2 V                      at least 1 GOhm                                         1.56 GOhm     fast_hot               met
Bias reference current after 1 us and 1 ms ramps     at least 1 uA                                           1.50 uA       slow_cold              met
Bias settling after full supply                      at most 50 us                                           0.68 us       slow_cold              met
Input common mode minus vocm, 490 us after release   within 60 mV                                            43 mV         fast_hot               met
Input common mode minus vocm, operating point        within 60 mV                                            133 mV        tt                     missed
Least saturation margin, OTA signal path             at least 50 mV                                          -1 mV         fast_hot               missed
THD at 400 Hz (model, stretch)                       at most -60 dBc                                         not built                            open
Model gain against transistors at 1 kHz              within 0.2 dB                                           not built                            open
Sequencer bench, reset test, flow                    0 failures, 0 unknowns, no violation or negative slack  not built                            open
===================================================  ======================================================  ============  =====================  ======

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
