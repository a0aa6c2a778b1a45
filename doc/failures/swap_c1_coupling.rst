Swap step error from the c1 risers
==================================

Symptom
  The first drawn ``cross180`` gave a step error of 0.38 deg at tt in ``unit``, against a design target
  of 0.3 deg, where the schematic gives 5e-12 deg. Without the extracted capacitors the drawn swap gave
  0.024 deg.

Cause
  Each c1 riser climbs under the straight jumper of its own line, on its way to the pad, so c1 coupled
  to its own line's c2 by 2.2 fF and to the other line's c2 by nothing. In the cross state that
  capacitor bridges the off path, and the step moved by about 0.1 deg for each fF of it. Run on the
  extracted netlist, the couplings among c1, c2 and the middle nodes alone gave 0.28 deg, and the same
  without the c1 to c2 capacitors gave 0.006 deg. The gate and body tracks, which differ between the
  straight and cross switches, gave 0.05 deg.

Fix
  The c1 riser narrows to a 1 um neck of metal4 where it passes under the jumper, and its pad sits 3 um
  from the c2 pad. That leaves 1.3 fF and a step error of 0.27 deg at tt. A 0.5 um neck gave 0.25 deg,
  so the rest of the coupling is in the pads and the riser's wider parts.
