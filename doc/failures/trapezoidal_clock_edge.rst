Transient stall at a clock edge
===============================

Symptom
  The first ``wake`` run stopped at 125 ns with "Timestep too small", naming the branch of a word input
  source. Moving the clock by 0.3 ns moved the stall with it.

Cause
  Trapezoidal integration rang at the sharp clock edge in the kit's standard cells, and the step control
  collapsed.

Fix
  The transient benches run with ``method=gear``. A 10 ps step cap also cleared it, at twice the run time.
