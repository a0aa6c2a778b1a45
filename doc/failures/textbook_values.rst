Textbook element values with switch parasitics
==============================================

Symptom
  The textbook matched T-network values, with the switch networks in place, gave 4.04 deg RMS phase error
  and 12.3 dB return loss at tt in the sizing cascade.

Cause
  Each switch puts its junctions, in series with the p-well to deep n-well and deep n-well to substrate
  junctions, onto the x, T and y nodes. That capacitance is as large as Cp itself, and the textbook
  values do not know it.

Fix
  The nine element values are solved with the extracted switch networks of both states in the cascade
  (``doc/network_sizing.rst``), which gives 0.08 deg and 22.0 dB.
