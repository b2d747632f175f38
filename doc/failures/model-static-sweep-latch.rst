==============================================
Model bench: the static sweep lands latched
==============================================

1. Observation
--------------

The model bench reads the OTA's static error over the output range from the
held loop, with a differential DC level in series with the feedback path
(bench/model_held.sp, extracted core). Three forms of the sweep failed before
the one in use:

- Levels up to 0.3 V solved one by one from scratch gave a smooth transfer
  at tt and fast_hot, but at slow_cold the points at 0.04 V and 0.08 V landed
  at an output of -1.04 V, the latched state, and those at -0.04 V and
  0.12 V did not converge (``signoff sim ... model --corner slow_cold``).
- Levels of 0.25 V and 0.3 V did not converge at slow_cold either.
- A DC sweep of one feedback source from the operating point jumped to the
  latched state at its first step (-1.23 V at 20 mV) at tt and fast_hot, and
  ngspice stopped.

2. Cause
--------

The closed loop has a second state with its outputs at a rail (see the
failure note on the null's latched state). An operating point solved from
scratch can find either state, and gmin stepping decides which. The same
happens to the held benches' own operating point, which solve.ctl solves
again with another gmin when it lands latched.

3. Fix
------

The sweep spans the 0.2 V peak that a 2 mV input gives. Each level is
solved from scratch, and an attempt is repeated with the gmin values of
solve.ctl until the output holds minus the level within 10 mV plus 10%.
scripts/model.tcl accepts ngspice's errors from the failed attempts between
the sweep's markers, and fails the run if every attempt at a level fails.
The log records the attempts of each level.

4. Retry from a failed attempt
------------------------------

After the reset clamp was added, the level -0.12 V at slow_cold failed
every attempt in the clean-clone make check, and six gmin values in turn
failed as well (``signoff sim ... model --corner slow_cold``). The first
failed attempt left a state of not-a-number node voltages, and each later
attempt started from it, while the same level solved from the held
operating point converged at the first attempt with a gmin of 3e-14. A
retry now resets the circuit and sets the level again, and the level holds
at its second attempt in a copy of the deck.
