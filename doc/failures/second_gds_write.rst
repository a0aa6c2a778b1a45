Macro resistors lost their poly implant
=======================================

Symptom
  The first drawn ``clasp_macro`` failed LVS with 50 ``res_generic_po`` in the layout where the
  schematic has 48 ``res_high_po``, while ``rf_block`` from the same script matched.

Cause
  ``layout/macro.tcl`` drew ``rf_block`` and wrote its GDS, then drew ``clasp_macro`` in the same Magic
  run and wrote a second GDS. In that second file the resistor cells had no 86/20 (the high-resistance
  poly implant), so the extraction took every bias resistor for plain poly. A bare Magic run that reads
  ``rf_block.gds`` and writes it twice shows the same: the first copy has 86/20 and the second has none,
  with or without the sequencer read in between and after reloading the output style.

Fix
  Each cell is drawn in a Magic run of its own (``layout/macro.tcl rf_block``, then ``layout/macro.tcl
  clasp_macro``, which reads ``rf_block.gds`` back). Both GDS files hold 86/20 on every resistor, and
  DRC, LVS and the LEF check of ``clasp_macro`` pass.
