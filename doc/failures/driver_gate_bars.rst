Driver gate bars drawn half a micron low
========================================

Symptom
  The first drawn bias driver failed LVS with every port shorted to every other, and DRC reported
  metal1 spacing, area and enclosed-hole errors at the one-finger nfets.

Cause
  The device widths come from the schematic as written, so w = 1 reached the script as an integer,
  and ``$wn / 2`` was 0 in Tcl's integer division. The gate bar and the contact stubs of each nfet
  were drawn 0.5 um too low, over the drain and source strips, which joined each stage's gate, drain
  and source. The source and drain bars also began at the strip centres, only 0.14 um apart across the
  gate.

Fix
  The half widths are taken as ``$w / 2.0``, and the source and drain bars begin 0.08 um further out,
  0.3 um apart. The gate bars end on the contacts' outer edges. DRC and LVS pass.
