=========================
Eggmar design review
=========================

1. Method
=========

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported only faults they could
show with a failing case. A second reading of the plan added the cases R2-1 to
R2-3, and a review of the first cut and of the revised plan added R3-1 to
R3-10, worked by hand and from the first cut's own runs. Nothing in the first
two readings was simulated. The plan was changed for each
finding, and the table in section 2 names the test or run that now covers it.

2. Findings
===========

The table below lists every finding with its severity, the fix and the test or
run that covers it. Runs marked "make" are outside CI and record their results
in doc/. S-1 was found by a bench run, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The output settles for about 0.5 us after every chopper edge, so a
       continuous mean of the load loses about 4% (self-test near 95 mV, gain
       39.46 dB at slow_cold).
     - blocks selftest, gain, model_gain
     - The converter reads each half-period at mid-phase, and every gain,
       function and self-test figure is read the same way. The continuous mean
       is printed beside it. The model averages the same window.
     - gain bench (gain_db and gain_mean_db), function, selftest, model
       bench (model and transistor gain both read in the window)
   * - DR-2
     - A diode-connected pseudo-resistor is 70 GOhm at tt and over 1 TOhm at
       slow_cold, and the input pair's gate current lifts the OTA inputs out
       of headroom.
     - blocks every row
     - Gate-biased pMOS pseudo-resistors held at 1 to 3 GOhm by a replica in
       bias, and the input pair's gate current sunk at each input by a replica
       mirror in the OTA (section 3).
     - pseudo bench at every corner, function (input_shift_mv), headroom
       (op_shift_mv, open in signoff/pending)
   * - DR-3
     - After power-up the OTA inputs sit where charge put them and recover over
       milliseconds to hours.
     - blocks function
     - Reset switches clamp each OTA input to vocm, driven from rst_n, which
       also holds the sequencer idle. The benches hold rst_n low through the ramp and 100 us
       after it.
     - function bench from a supply ramp at every corner
   * - DR-4
     - An nMOS-input CMFB loses its tail at 1.08 V, 0 C.
     - blocks cm_phase_margin, gain, function
     - pMOS-input difference-difference pairs with a pMOS tail. vocm is 0.3 of
       the supply.
     - stability bench (cm_pm_deg) at every corner
   * - DR-5
     - The noise budget left out the input pair's gate capacitance, which adds
       40% to 80% to the input-referred noise.
     - blocks noise
     - 20 uA a side in the input pair, its gate capacitance counted in beta and
       Cc.
     - noise bench at fast_hot
   * - DR-6
     - A load gm ratio of 0.25 and 86 dB of DC gain cannot both hold.
     - blocks selftest
     - Load gm ratio near 0.5. Long channels alone gave 67 dB to 69 dB in this
       kit, so the first stage is cascoded on both sides (84 dB to 92 dB).
     - selftest and gain benches at every corner
   * - DR-7
     - The common-mode loop crosses above the second pole.
     - blocks cm_phase_margin
     - CMFB gain limited so the common-mode crossover stays below a third of
       the second pole.
     - stability bench, common-mode probe, at every corner
   * - DR-8
     - Input-switch figures were quoted at the wrong common mode.
     - cosmetic
     - Both ends of the 0 V to 0.3 V range are quoted.
     - none needed
   * - DR-9
     - vocm had two values and the headroom ceiling was 0.08 V too high.
     - degrades margin
     - vocm is 0.3 of the supply.
     - function (input_shift_mv) and headroom (least_margin_mv, open in
       signoff/pending) at every corner
   * - DR-10
     - Unit capacitor mismatch is 0.52% at 3 sigma, not 0.3%.
     - degrades self-test margin
     - The gain-error budget carries 0.5%.
     - selftest over mismatch samples (not run yet, listed as pending)
   * - R2-1
     - One sample per half-period folds the wideband noise of the loop into
       base band, about five times the density.
     - degrades noise in operation, unseen by the noise row
     - The converter averages each half-period over a window from 3 us to
       22 us after the edge, and the benches read the same window. Its noise
       bandwidth of 26 kHz folds white noise by about 1.15 in density.
     - scripts/midphase.tcl and its tests, every transient bench
   * - R2-2
     - In reset the feedback factor is 1 with 16 pF on the OTA outputs, and
       the loop is close to oscillation.
     - blocks function
     - In reset the OTA shorts its two outputs and its two first-stage outputs,
       so only the common-mode loop runs.
     - stability_reset bench (reset_cm_pm_deg) and function bench at every
       corner
   * - R2-3
     - A pMOS with a fixed gate falls from GOhm to tens of MOhm at 0.2 V, 85 C.
     - blocks pseudo_resistance
     - Back-to-back pMOS with joined sources and well, their gates driven from
       that node through a replica-biased follower.
     - pseudo bench at every corner
   * - R3-1
     - At fast_hot the replica servo's wide pMOS sinks gave 40.5 of
       49.0 nV/rtHz, through the shot noise of their channel, well junction
       and gate currents, and the input pair's own gate current another 17.7.
     - blocks noise
     - A null loop on the tail with one long nMOS sink per input, which
       carries only the net current. The pair's well sits 0.2 V below its
       source, and the cmc units and pseudo-resistor bias were rebalanced.
     - noise bench at every corner, ``make noise-groups`` for the split by
       device group (datasheet), doc/failures/ota-noise-fast-hot.rst
   * - R3-2
     - The transient benches read within 1.3 ms of release while the inputs
       climb for tens of milliseconds, and the settled state left the first
       stage 1 mV below saturation at fast_hot.
     - blocks every row in use
     - The null holds the tail at vt, so the inputs settle one input
       source-gate voltage below it, at vocm within the replica's match.
     - headroom (settled_input_shift, saturation_margin) at every corner,
       function (input_shift_mv, shift_0p1ms_mv, shift_1p3ms_mv)
   * - R3-3
     - The OTA's DC gain fell to 71 dB at ss, 85 C, 1.08 V.
     - blocks selftest at a crossing
     - The first-stage stack of R3-6, which keeps every device saturated
       there.
     - ``make crossings`` (doc/crossings.rst), dc_gain row
   * - R3-4
     - A difference in input current times 1.5 GOhm to 3 GOhm is a
       differential DC at the OTA outputs, which nothing printed.
     - degrades output range
     - None needed while it stays within 0.15 V a side less the signal.
     - offset bench, ota_output_dc row over 30 samples
   * - R3-5
     - Documents gave a met row as open and 1.3 nV/rtHz per fA/rtHz where
       0.8 is right.
     - cosmetic
     - Corrected, and each document names the run that made its figures.
     - none needed
   * - R3-6
     - With a working null the input device had 76 mV of source-drain
       voltage at fast_hot and 4 mV at ff, 85 C, 1.08 V.
     - blocks saturation_margin
     - The tail sits at vt (about 0.71 vdd plus 0.29 of an input source-gate
       voltage), vocm comes from a replica of the input device, the cascode
       gate follows the tail through XRb, and a common-source resistor lifts
       the first-stage outputs for the load cascodes.
     - headroom at every corner, ``make crossings``
   * - R3-7
     - A null loop inside the drawn core could not be probed, and it runs
       open through reset.
     - blocks a stability check
     - The null amplifier sits outside the core and its loop crosses the port
       pair nul_drive and nul. Reset pulls the sink diode below its source.
     - stability_null (null_phase_margin) at every corner, function
       (shift at 0.1 ms and 1.3 ms), ``make release`` (20 ms)
   * - R3-8
     - Gate currents were quoted at a drain voltage the circuit never has.
     - degrades margin
     - The headroom bench prints each input device's gate current at its
       operating point.
     - headroom (gate_xm1_pa, gate_xm2_pa)
   * - R3-9
     - Magic's extraction carries no n-well junction, and the input pair's
       well moves the reset common-mode margin.
     - degrades margin
     - The layout script reports each large well. The pair's well on wb is
       added to ccia_loop from that report with the kit's ddnwpsub diode.
       The cascode wells on d1 and d2 are inside the core and cannot be
       added (pending, tool).
     - stability_reset at every corner
   * - R3-10
     - At 71 dB the loop term is 3.8% to 4.1%, so the self-test reads about
       94.6 mV at ss, 85 C, 1.08 V.
     - blocks selftest at a crossing
     - A0 of at least 84.4 dB at every corner and crossing.
     - stability (a0_db, beta_inverse), dc_gain row, ``make crossings``
   * - S-1
     - A 1 ms supply ramp leaves outputs, inputs and tail at vdd through
       reset at slow_cold, and the output stays absent.
     - blocks function
     - Reset clamps the inputs to vocm, not to the outputs.
     - powerup_gain, latched_start_gain

3. Findings from simulation
===========================

Some faults of the plan showed up only in simulation, and each has a note in
doc/failures. The sg13_lv input devices tunnel gate current, which the first
cut removed with a replica servo whose wide sinks added more noise than they
removed. The null loop that replaced it needed its sinks raised above vss,
because a long nMOS at ff and 85 C leaks 1.5 nA with its gate on its source,
and an output strong enough to rule out a second state in which the outputs
sit at vdd and starve the input pair. The input pair's gate-drain overlap,
about 0.2 pF, was multiplied by a first-stage gain of 80 and halved the loop
gain until cascodes removed it. Over mismatch, the differential that reset
leaves and the sinks' mismatch give an output transient at release, so the
output short is wide and the self-test starts 1 ms after release.
