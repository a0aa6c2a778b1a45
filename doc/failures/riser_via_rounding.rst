Body feeds of the swap left open by a rounded via
=================================================

Symptom
  The first drawn ``cross180`` failed LVS with 32 nets in the layout against 30 in the schematic:
  ``pwa1_p`` and ``pwa1_n`` each lacked the end of their body feed, and the channel track of each feed
  ended on a net of its own. DRC passed. Magic's ``gds write`` reported "2 problems occurred", and the
  GDS held the metal1 riser of each of those body taps but no via1 on it.

Cause
  ``riser`` in ``layout/cores.tcl`` painted its via1 from ``x - 0.13`` to ``x + 0.13``, each edge
  rounded to the 5 nm grid on its own. The body tap of a switch sits a quarter of the device width from
  its centre, and for a1 that put ``x`` half a grid step off the grid (23.9325 um). The two edges then
  rounded in opposite directions, the via came out 0.255 um wide, and Magic's GDS output found no room
  for a cut in it and left it out.

Fix
  ``riser`` lays each via and its metal1 pad from the rounded left edge at the full 0.26 um. The swap's
  body taps all get their vias, and LVS matches. In ``hplp45`` and ``hplp90`` the change moves two via1
  cuts a line by 5 nm and nothing else, and both keep DRC zero and an LVS match.
