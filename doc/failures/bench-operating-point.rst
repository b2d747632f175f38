===============================================
Benches: no operating point at slow_cold
===============================================

1. Observation
--------------

The first full sign-off run lost the gain bench at 200 Hz and the self-test
bench at slow_cold with "Transient op failed, timestep too small". Both decks
computed an operating point at full supply with rst_n low and the clock low.
The noise deck failed the same way at tt while the stability deck, with the
same circuit, converged.

2. Cause
--------

The clock generator's phase latch and the closed loop (an input near vdd holds
the outputs high) each have a second solution, and gmin and source stepping
wandered between them.

3. Fix
------

Every transient bench now starts from zero supply with uic through
bench/harness.sp, as a real power-up does, and releases rst_n 100 us after
the ramp. The .noise and .ac decks, which need an operating point, steer the
phase latch to the state that a high clock holds with .nodeset.
