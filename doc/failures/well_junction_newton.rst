Newton stall on the well junctions
==================================

Symptom
  The ``compression`` deck ran past its 10 minute budget. The word with unit45 in HP took 359,000 time
  points and 9.6 million Newton iterations for 300 ns, where the reference word took 24,000 points.
  ``wake`` slowed down the same way once the switches had moved.

Cause
  The kit's p-well to deep n-well diode model carries a series resistance of 9e-10 ohm um2, which is
  about 2e-12 ohm at the areas used here. Roundoff across that conductance (over 1e11 S) left Newton
  unable to meet its current tolerance whenever the p-wells swung, and device bypass made it worse.
  Taking these 16 diodes out brought 60 ns of the same word from 31,000 to 9,200 iterations.

Fix
  The transient benches set rs of those diode models to zero with ``altermod`` before every
  ``tran``. Their junction capacitance, leakage and breakdown are unchanged, and a few pico-ohms in
  series with a reverse-biased junction has no effect on the circuit. The same 60 ns then took 9,200
  iterations with the junctions in. The ``.sp`` analyses need no such change.
