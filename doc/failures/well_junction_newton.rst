Roundoff on the well junctions
==============================

Symptom
  The ``compression`` deck ran past its 10 minute budget. The word with unit45 in HP took 359,000 time
  points and 9.6 million Newton iterations for 300 ns, where the reference word took 24,000 points.
  ``wake`` slowed down the same way once the switches had moved.

  A later check found the operating point hit too. The transient of the RF path gave 91.8 deg between
  words 10 and 00. An AC analysis of the same deck gave 91.5 deg with the fix below, but 63.3 deg
  without it, after ngspice had needed gmin stepping for the operating point.

Cause
  The kit's p-well to deep n-well diode model carries a series resistance of 9e-10 ohm um2, which is
  about 2e-12 ohm at the areas used here. Roundoff across that conductance (over 1e11 S) left Newton
  unable to meet its current tolerance whenever the p-wells swung, and device bypass made it worse.
  Taking these 16 diodes out brought 60 ns of the same word from 31,000 to 9,200 iterations.

Fix
  Every bench, and the extraction in ``circuits/size_network.py``, sets rs of those diode models to zero
  with ``altermod`` before each analysis. Their junction capacitance, leakage and breakdown are
  unchanged, and a few pico-ohms in series with a reverse-biased junction has no effect on the circuit.
  The same 60 ns then took 9,200 iterations with the junctions in.

  The first network values had been solved on the upset operating point. They were solved again
  (``doc/network_sizing.rst``), and with the textbook values the sizing cascade gave 4.25 deg,
  close to the 4.2 deg of the design review.
