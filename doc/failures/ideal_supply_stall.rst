Ideal supply stalled the function transient
===========================================

Symptom
  With the joined extracted cores in place, ``function`` at tt stopped at 93.75 ns, a falling clock
  edge, with "Timestep too small ... trouble with node vdd#branch". ``wake`` at tt and ``function`` at
  ss_cold and ff_hot ran through in the same sign-off run.

Cause
  The supply was an ideal source straight onto vdd. The extracted cores add coupling capacitance from
  vdd to the gate and RF nets, and Newton failed to converge on the source's branch current at a clock
  edge. Without device bypass the run stopped at the same edge.

Fix
  ``wake`` and ``function`` feed vdd through 0.1 ohm, as a supply rail would. In 400 ns trial runs of
  the failing deck, the rail resistance and a branch current tolerance of 0.1 nA (``abstol=1e-10``)
  each ran through, and tighter reltol or trtol ran through at three times the CPU. The rail resistance
  was kept because it changes no tolerance of the measurement. ``function`` at tt then gave 0.27 deg
  and ``wake`` 0.72 us and 0.90 uA.
