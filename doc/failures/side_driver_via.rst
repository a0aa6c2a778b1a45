Swap driver left off vdd by a rounded via
=========================================

Symptom
  The first drawn ``rf_block3`` passed DRC and failed LVS with 96 nets in the layout against 95 in the
  schematic. The supply rail of the swap's bias driver was a net of its own, holding the driver's pfet
  bodies and sources. The GDS held the metal1 link and the metal2 pad of the rail's via stack but no via1
  cut, on the vdd and on the vss rail alike. The vss rail still met vss through the substrate.

Cause
  The swap's wells come down through the centre line, so ``layout/macro.tcl`` places its driver beside
  them at a distance taken from the well pins. That put the driver half a grid step off the 5 nm grid,
  and each via stack at its rails with it. The two edges of each 0.26 um via1 then rounded to 0.255 um,
  and Magic's GDS output found no room for a cut. The cores' drivers sit at the centre line less 0.4 um,
  which is on the grid, so ``rf_block`` never showed it. It is the rounding of the note "Body feeds of
  the swap left open by a rounded via", met again at the assembly level.

Fix
  A driver placed beside its unit is put on the grid before anything is drawn from it. Both rails get
  their via1 cuts, and ``rf_block3`` has DRC zero and an LVS match.
