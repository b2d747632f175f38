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

The OTA input pair (700 um2 per device, 20 uA a side, weak inversion) is
cascoded so that its gate-drain overlap sees no first-stage gain, and its
nMOS loads are cascoded for DC gain. The input devices tunnel 0.05 nA to
0.15 nA of gate current at their operating point, more than the
pseudo-resistors (1.3 GOhm to 3 GOhm) can carry. A null loop therefore sinks
the net current at each input through one long nMOS in weak inversion. Its
amplifier, outside the drawn core, compares the input pair's tail with vt
from the bias block, so the inputs settle one input source-gate voltage below
vt. A 1/20 replica of an input device sets vocm one such voltage below vt as
well, so inputs and outputs share a common mode, and the stack under the
tail keeps its room at every corner. The pair's well sits 0.2 V below its
source, which lowers its gate tunnelling noise. A continuous-time CMFB with
pMOS difference-difference pairs holds the outputs at vocm. A beta multiplier
with rppd and a start-up circuit biases every block.

The signal core (both choppers, the capacitor array, the OTA, the CMFB and
the pseudo-resistors) is drawn by one Magic Tcl script from the kit's device
generators, with the input pair interdigitated, the capacitors in one
common-centroid array inside a ring of dummies, and the pseudo-resistors and
CMFB pairs mirrored. The core is 1241 um by 149 um.

.. image:: img/ccia_core_layout.png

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

The self-test must start at least 1 ms after rst_n is released, because the
output settles from reset with the pseudo-resistor time constant of about
0.3 ms.

eggmar_seq runs the self-test from its start input: it asserts st_short,
waits 8 chopper cycles, asserts st_inj for 16 cycles, releases st_inj, waits 4
cycles and releases st_short. While st_inj is high the bottom plate of one
unit capacitor per side is switched between vss and vref in step with the
chopper, which carries the charge of a 1 mV input. The output reads 100 mV
above its level during the input short.

4. Electrical characteristics
=============================

The table lists every row of the specification and the project's own rows
at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot
(ff, 1.32 V, 85 C, passives bcs), from ``make check`` (``signoff run
signoff/eggmar.toml``). Every figure is from the extracted signal core, with
the bias, clock generator, self-test driver and null amplifier as schematics
(marked extracted), except the offset and OTA output DC, which are over 30
mismatch samples at tt, and the sequencer, model and flow rows, which are not
built yet.

==================================================  ===================  ===========  ===========  ===========
Row                                                 Limit                tt           slow_cold    fast_hot
==================================================  ===================  ===========  ===========  ===========
Gain, 2 mV peak, 200 Hz (dB)                        39.5 to 40.5         39.88        39.88        39.89
Gain, 2 mV peak, 1 kHz (dB)                         39.5 to 40.5         39.87        39.87        39.89
Gain, 2 mV peak, 2 kHz (dB)                         39.5 to 40.5         39.86        39.86        39.88
Whole circuit from power-up, 1 kHz (dB)             39.5 to 40.5         39.87        39.87        39.89
Input noise at 20 kHz, estimate (nV/rtHz)           at most 25           23.8         22.0         29.7 (missed)
Differential phase margin (deg)                     at least 55          98.8         99.4         96.9
Common-mode phase margin (deg)                      at least 45          56.1         63.1         49.2
Common-mode phase margin in reset (deg)             at least 45          68.5         67.4         69.4
Null loop phase margin (deg)                        at least 45          90.9         91.7         92.5
OTA gain at 10 Hz (dB)                              at least 84.4        95.4         95.1         94.4
Self-test output (mV)                               97 to 103            99.11        99.02        99.25
Supply power (uW)                                   at most 100, tt      89.7         60.2         141.7
Pseudo-resistance, least over +/-0.2 V (GOhm)       at least 1           2.13         2.93         1.88
Bias current after 1 us and 1 ms ramps (uA)         at least 1           1.98         1.50         2.81
Bias settling after full supply (us)                at most 50           0.11         0.37         0.08
Input shift, operating point (mV)                   -60 to 60            16.7         19.9         0.6
Input shift 0.1 ms after release (mV)               (printed)            20.1         17.7         9.0
Input shift 0.49 ms after release (mV)              -60 to 60            17.2         17.4         2.0
Input shift 1.3 ms after release (mV)               (printed)            13.6         14.8         -3.6
Least saturation margin, OTA signal path (mV)       at least 50          75.5         57.1         56.4
Gate current of each input device (pA)              (printed)            83           30           100
Transconductance of each input device (uS)          (printed)            528          447          609
==================================================  ===================  ===========  ===========  ===========

The rows over mismatch are given below, from the same run.

==================================================  ===================  ==========================
Row                                                 Limit                30 samples at tt
==================================================  ===================  ==========================
Residual input offset, mean and 3 sigma (uV)        within 100           -13.7 to 12.8
Differential DC at the OTA outputs (mV)             within 100           -79.8 to 25.0
==================================================  ===================  ==========================

Noise is an estimate from .noise with the choppers held in phase 1, at
20 kHz, times 1.11 for folding, because ngspice has no periodic noise
analysis. The bridge resistors are included, the spin valve's Hooge noise is
not, since in operation it lies at base band with the signal. Power is
specified at tt only and is printed at the other corners.

The split of the noise by device group is given below, before the factor of
1.11, from ``make noise-groups`` on the schematic (the extracted core
renumbers its devices). Each group is both sides together, and the groups
add in quadrature to the total.

======================  ======  =========  ========
Group (nV/rtHz)         tt      slow_cold  fast_hot
======================  ======  =========  ========
input pair              17.4    16.0       23.5
null sinks              6.9     3.6        8.3
first-stage loads       7.8     7.9        8.2
cmc units               3.7     3.4        4.1
pseudo-resistors        4.5     3.4        6.9
input chopper           1.5     1.6        1.6
the rest                1.6     1.5        1.7
total                   21.2    19.0       27.6
======================  ======  =========  ========

The input pair's transconductance follows the beta multiplier's current,
which rises with temperature, so it stays within 15% of its typical value
over the corners. That is what the noise needs, and no target is set on the
current itself.

5. Plots
========

The plot below shows the demodulated output of the function bench at tt
(``make plots``, extracted signal core), with the samples inside the
converter window.

.. image:: img/function_tt.png

6. Open items
=============

Every row that is not met and every part that is not built yet stands in
signoff/pending with its reason. The noise row is missed at fast_hot, where
the input pair's own gate-current shot noise sets a floor near 26 nV/rtHz
(doc/failures/ota-noise-fast-hot.rst). The real-number model, the
sequencer's bench, reset test and flow are not built yet. The crossing runs
and the self-test over mismatch are recorded in doc/crossings.rst and
doc/selftest_mismatch.rst.
