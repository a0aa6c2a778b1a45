Swap bleed bank wider than its riser gap
========================================

Symptom
  In the first picture of ``cross180`` with bleed banks of five bars (4.12 um each), the gate and body
  risers of the switches on either side of each mid bus ran over the banks' rings, and the riser that
  ties a bank ring to vss lay on a switch's riser.

Cause
  The risers that flank a mid bus are 5.1 um apart, centre to centre, and a five-bar bank is 5.33 um
  wide. Every riser is on metal1, so the ring tie would have shorted vss to a gate or body feed.

Fix
  The banks are three bars of 6.87 um, 3.67 um wide, which clears the risers by about 0.6 um on each
  side. The swap is 2.8 um taller than with five bars, and 15.7 um taller in all than without bleeds.
