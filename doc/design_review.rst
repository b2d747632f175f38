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
R2-3. Nothing in either reading was simulated. The plan was changed for each
finding, and the table in section 2 names the test or run that now covers it.

2. Findings
===========

The table below lists every finding with its severity, the fix and the test or
run that covers it. Runs marked "make" are outside CI and record their results
in doc/.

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
       is printed beside it.
     - gain bench (gain_db and gain_mean_db), function, selftest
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
     - Reset switch across each Cfb, driven from rst_n, which also holds the
       sequencer idle. The benches hold rst_n low through the ramp and 100 us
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

3. Findings from simulation
===========================

Two faults of the plan showed up only in simulation. The sg13_lv models carry
gate tunnelling current, and a 700 um2 input pMOS at the input pair's bias
pushes 0.04 nA (slow_cold) to 0.33 nA (fast_hot) out of its gate. That is
more than a resistance of 1 GOhm or above can carry without moving the input
by hundreds of millivolts, so a servo in the OTA sinks a replica of it at
each input and the pseudo-resistor carries only the residual (input_shift
row). The input pair's gate-drain overlap, about 0.2 pF, was multiplied by a
first-stage gain of 80 and doubled the input capacitance, which halved the
loop gain. Cascodes on the input devices removed it (doc/failures).
