=====================================================
Eggmar chopper instrumentation amplifier, datasheet
=====================================================

1. Description
==============

Eggmar is a capacitively coupled chopper instrumentation amplifier in IHP
SG13G2 for a spin-valve bead-detection bridge. It amplifies the bridge
output by 40 dB with about 25 nV/rtHz of input noise, runs from 1.08 V to
1.32 V over 0 C to 85 C and drives the 2 pF sampling capacitors of the
converter that follows.

The bridge output is chopped at 20 kHz by four nMOS switches and coupled
through 10 pF cap_cmim capacitors (100 units of 100 fF) into the inputs of a
fully differential two-stage Miller OTA. One 100 fF unit from each input to
the opposite output sets the gain to 100. The output chopper demodulates the
signal at the OTA outputs into the 2 pF loads. The converter averages each
chopper half-period from 3 us to 22 us after the edge, and every gain,
self-test and model figure below is read the same way.

The OTA input pair (700 um2 per device, 20 uA a side, weak inversion) is
cascoded so that its gate-drain overlap sees no first-stage gain, and its
nMOS loads are cascoded for DC gain. The input devices tunnel 0.03 nA to
0.1 nA of gate current at their operating point, more than the
pseudo-resistors (1.1 GOhm to 3 GOhm) can carry. A null loop therefore sinks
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
CMFB pairs mirrored. The core is 1249 um by 149 um.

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
rst_n         input      active low, clamps the OTA inputs to vocm
vref          input      100 mV self-test reference
st_short      input      shorts the inputs (both input capacitors on inp)
st_inj        input      injects 100 mV steps on one unit per side
============  =========  ======================================================

The self-test sequencer eggmar_seq runs on the chopper clock and has the pins
below.

============  =========  ======================================================
Pin           Direction  Function
============  =========  ======================================================
clk           input      20 kHz chopper clock
rst_n         input      active low, asynchronous, clears the sequence
start         input      a rising edge starts one self-test sequence
st_short      output     to ccia st_short
st_inj        output     to ccia st_inj
busy          output     high while a sequence runs
done          output     high from the end of a sequence to the next start
============  =========  ======================================================

3. Operation
============

3.1 Normal mode
---------------

rst_n must be held low while the supply ramps and for 100 us after it.
Supply ramps from 1 us to 1 ms are covered (section 4). In reset a switch
beside each pseudo-resistor clamps its OTA input to vocm, and the OTA shorts
its own outputs and first-stage outputs, so only the common-mode loop of the
OTA and the CMFB runs and the outputs settle at vocm. The clamp also brings
back an amplifier whose inputs and outputs were left at vdd, the second
state of the closed loop, within the 100 us of reset. Once rst_n is released
the output follows 100 times the bridge signal, and OTA offset and 1/f noise
appear only as a ripple at 20 kHz.

3.2 Self-test
-------------

eggmar_seq takes start on its rising edge at a clock edge and runs the
sequence below, counted in chopper cycles. A start held high runs one
sequence. A start that is high when rst_n is released is taken at the first
clock edge.

=====================  ======  ========  ======  ======  ======
Phase                  Cycles  st_short  st_inj  busy    done
=====================  ======  ========  ======  ======  ======
idle                   any     low       low     low     held
input short            8       high      low     high    low
injection              16      high      high    high    low
release                4       high      low     high    low
end                    any     low       low     low     high
=====================  ======  ========  ======  ======  ======

While st_inj is high the bottom plate of one unit capacitor per side is
switched between vss and vref in step with the chopper, which carries the
charge of a 1 mV input. The output reads 100 mV above its level during the
input short. The self-test must start at least 1 ms after rst_n is released,
because the output settles from reset with the pseudo-resistor time constant
of about 0.3 ms. All outputs of eggmar_seq are gated with rst_n, so they are
low and known while reset is held.

4. Electrical characteristics
=============================

The table lists every row of the specification and the project's own rows
at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and fast_hot
(ff, 1.32 V, 85 C, passives bcs). Every figure comes from ``make check``
(``signoff run signoff/eggmar.toml``) on the commit named in section 9. The
column Source says what was simulated: extracted is the signal core
extracted from its layout with the bias, clock generator, self-test driver
and null amplifier as schematics, schematic is every block as a schematic,
and model is the real-number model with its parameters from the extracted
core at the same corner.

==================================================  =============  =========  ========  =========  ========
Row                                                 Limit          Source     tt        slow_cold  fast_hot
==================================================  =============  =========  ========  =========  ========
Gain, 2 mV peak, 200 Hz (dB)                        39.5 to 40.5   extracted  39.88     39.88      39.90
Gain, 2 mV peak, 1 kHz (dB)                         39.5 to 40.5   extracted  39.87     39.87      39.90
Gain, 2 mV peak, 2 kHz (dB)                         39.5 to 40.5   extracted  39.86     39.87      39.89
Whole circuit from power-up, 1 kHz (dB)             39.5 to 40.5   extracted  39.87     39.88      39.90
Same, 1 us and 1 ms supply ramps (dB)               39.5 to 40.5   extracted  39.87     39.88      39.90
Same, started latched at vdd (dB)                   39.5 to 40.5   extracted  39.87     39.88      39.90
Input noise at 20 kHz, estimate (nV/rtHz)           at most 25     extracted  23.9      22.0       29.7 (1)
Differential phase margin (deg)                     at least 55    extracted  98.6      99.3       96.7
Common-mode phase margin (deg)                      at least 45    extracted  56.4      63.0       49.8
Common-mode phase margin in reset (deg)             at least 45    extracted  55.7      62.3       48.9
Null loop phase margin (deg)                        at least 45    extracted  90.9      91.7       92.5
OTA gain at 10 Hz (dB)                              at least 84.4  extracted  95.4      95.1       94.4
Self-test output (mV)                               97 to 103      extracted  99.09     98.94      99.34
Supply power (uW)                                   at most 100    extracted  89.7      60.3 (2)   141.7 (2)
Pseudo-resistance, least over +/-0.2 V (GOhm)       at least 1     schematic  2.15      2.93       1.1 (3)
Bias current after 1 us and 1 ms ramps (uA)         at least 1     schematic  1.98      1.50       2.81
Bias settling after full supply (us)                at most 50     schematic  0.11      0.37       0.08
Input shift, operating point (mV)                   -60 to 60      extracted  16.7      19.9       0.6
Input shift 0.49 ms after release (mV)              -60 to 60      extracted  1.9       -0.2       -2.0
Least saturation margin, OTA signal path (mV)       at least 50    extracted  75.5      57.1       56.4
Model gain minus transistor gain, 1 kHz (dB)        within 0.2     model      0.071     0.057      0.034
THD, 2 mV peak, 400 Hz (dBc, stretch)               at most -60    model      -74.7     -75.7      -72.9
==================================================  =============  =========  ========  =========  ========

(1) Missed. The input pair's own gate-current shot noise sets a floor near
26 nV/rtHz at fast_hot, and five recorded attempts after the first cut
reached 30.1 nV/rtHz at best on the schematic. The row stays open with its
best figure (section 8).

(2) Power is specified at tt only and is printed at the other corners.

(3) From the held loop's pseudo-resistor corner at fast_hot (1406 Hz,
section 6) and the 100 fF feedback capacitor. The pseudo bench, biased by a
bias block of its own, reads 1.67 GOhm, more than the circuit has.

Noise is an estimate from .noise with the choppers held in phase 1, at
20 kHz, times 1.11 for folding, because ngspice has no periodic noise
analysis. The bridge resistors are included, the spin valve's Hooge noise is
not, since in operation it lies at base band with the signal. The THD is
taken from harmonics 2 to 10 of a 40-period record of the model, with its
input noise in, so the noise in those ten bins sets most of the figure.
This figure is the model's. The model's static error leaves out the
distortion of the transistor output, which misses -60 dBc for 2 mV peak at
400 Hz.

The rows over mismatch are given below, from the same run (30 samples with
fixed seeds at tt, schematic, since mismatch acts on the devices).

==================================================  ===================  ==========================
Row                                                 Limit                30 samples at tt
==================================================  ===================  ==========================
Residual input offset, mean and 3 sigma (uV)        within 100           -3.2 to 2.2
Differential DC at the OTA outputs (mV)             within 100           -11.1 to 7.0
==================================================  ===================  ==========================

The logic rows are run once, since logic simulation has no process corner.
The flow times its own slow and fast corners. Four properties of the stock
flow shape these figures. It writes one SPEF from one extraction corner, so
the slow and fast timing share its RC. The platform's power grid script stops
on a core under about 54 um a side, so the 81 cells sit in a 97 um by 95 um
die at about 34% use. Its final report deletes the total-capacitance file in
the folder that make runs from, so scripts/flow.tcl runs make from its own
work folder. Its variables file sets the ABC clock period without the factor
of 1000 of the platform's own line, which takes precedence, so ABC is given
the right 50,000,000 ps.

==================================================  ==============  =========================================
Row                                                 Limit           Result
==================================================  ==============  =========================================
Sequencer testbench failures                        0               0 (self-test step 99.48 mV in the model)
Outputs unknown after reset (Icarus)                0               0
Routed violations, stock OpenROAD flow              0               0
Worst setup slack, slow and fast, 5% derate (ns)    at least 0      39999.10 (slow)
Worst hold slack, slow and fast, 5% derate (ns)     at least 0      0.185 (fast)
==================================================  ==============  =========================================

5. Noise by device group
========================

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
over the corners (528 uS, 447 uS and 609 uS per device). That is what the
noise needs, and no target is set on the current itself.

6. Real-number model
====================

model/eggmar_model.sv is a real-number SystemVerilog model of ccia for
system simulation. It steps every 50 ns and computes, in this order: the
input short, the input-referred offset and seeded white noise, the input
chopper, the self-test charge (st_inj times vref over 100, chopped), the
closed-loop gain with one pole, the pseudo-resistor corner, the OTA's own
output offset, its static error (a quadratic and a cubic term of the
output), the output chopper and the converter window. Reset holds the
output at zero. Its ports follow ccia, with real vin and vref in and real
vout, the window average sample and its count sample_count out.

The model bench (``scripts/model.tcl``) takes the parameters from the held
loop at each corner: gain, feedback corner and pole from .ac, the noise
density at 20 kHz from .noise, the feedback factor at 20 kHz, the OTA output
offset from the operating point, and the static error from a sweep of the
output over +/-0.2 V. The input offset is the output DC of a transistor
transient at 1 kHz over the gain, and the same transient gives the
transistor gain that the model is held to. The parameters below come from
the run named in section 9, on the extracted core.

=========================================  ==========  ==========  ==========
Parameter                                  tt          slow_cold   fast_hot
=========================================  ==========  ==========  ==========
Mid-band closed-loop gain (V/V)            99.44       99.27       99.67
Pseudo-resistor corner (Hz)                798         533         1406
Closed-loop pole (kHz)                     506         398         633
Input noise, held, before x1.11 (nV/rtHz)  21.5        19.8        26.7
Input offset (uV)                          3.6         4.5         1.5
OTA output offset (mV)                     -0.02       0.17        -0.26
Static OTA gain (dB)                       95.4        95.5        94.4
Cubic term NL3 (1/V2)                      3.5e-4      3.3e-3      5.4e-4
Model gain, 1 kHz (dB)                     39.942      39.932      39.935
Transistor gain, 1 kHz (dB)                39.871      39.875      39.901
=========================================  ==========  ==========  ==========

The default parameters of the module are those of tt. The sequencer's
testbench uses them.

7. Typical curves
=================

The plots below come from ``make plots`` (``signoff sim`` at tt on the
extracted core, plotted by the committed gnuplot scripts).

The closed-loop gain of the held loop is given below. The chopped signal
band lies at 18 kHz to 22 kHz, shaded, where the gain is flat. The fall
below 1 kHz is the pseudo-resistor corner, which the chopped signal does not
see.

.. image:: img/gain_tt.png

The input noise density of the held loop is given below, an estimate from
.noise. In operation the base-band signal is read at the chopper frequency,
so its noise is the density at 20 kHz times 1.11.

.. image:: img/noise_tt.png

The demodulated output of the function bench over one period of a 1 kHz,
2 mV peak signal is given below, with the samples inside the converter
window.

.. image:: img/function_tt.png

One self-test sequence is given below, with st_short and st_inj drawn as
logic levels below the output.

.. image:: img/selftest_tt.png

The spectrum of the model's 400 Hz record at tt, in converter samples, is
given below. The floor of about -86 dBc a bin is the model's input noise,
and no harmonic rises above it. The transistor output is not this linear
(section 4).

.. image:: img/spectrum_tt.png

8. Open items
=============

Every row that is not met stands in signoff/pending with its reason. The
noise row is missed at fast_hot (29.7 nV/rtHz against 25). The crossings
outside the sign-off corners are recorded in the crossing record, where the
input cascodes keep less than 50 mV of saturation margin at 85 C and
1.08 V. The release run to 20 ms did not complete. The kit's antenna rules
find 10 items on rst of the core, which no check in make check runs yet.

9. Runs
=======

The runs behind this datasheet are named below.

=====================================  ===================================================
Run                                    Figures
=====================================  ===================================================
make check on commit a6aa5df           sections 4 and 6, every corner and sample
sequencer testbench on commit bd0a048  section 4, the model's self-test step
make layout-plot on commit 6471aa3     section 1
make noise-groups, an earlier commit   section 5
make plots, before commit 1998009      section 7
=====================================  ===================================================

The make check run was .ci/run on a clean clone with an empty HOME. It took
36 minutes on 8 cores and ended SIGNOFF OPEN for both configurations, with
the noise rows as the only open rows. The plots of section 7 were made with
the circuit and benches of commit 559baab, before their scripts were
committed in 1998009, and show normal operation, which the later reset
clamp does not change.
