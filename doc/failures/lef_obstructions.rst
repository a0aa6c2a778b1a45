Macro LEF with metal5 obstructed as one box
===========================================

Symptom
  ``lef write -hide`` gave the 2-bit macro's LEF one obstruction a layer, the bounding box of all its
  shapes: metal5 from y = 24 um to the coil edge and metal4 over the whole macro. Supply pins on metal4
  in the control band would lie under both, so a chip grid could not reach them, and the LEF check
  passed regardless.

Cause
  Magic's ``-hide`` (with or without a set-back distance) always covers a layer by one rectangle. The
  other modes were tried on the same cell. ``lef write`` alone makes each pin of every shape that its
  net touches, so the coil pins reach into the cores on metal1. ``lef write -pinonly`` keeps each pin to
  its label and writes every other shape as an obstruction, over 16,000 rectangles of the cores and the
  sequencer (1.4 MB).

Fix
  ``layout/macro.tcl`` writes the GDS first, then takes the instances out of the top cell, paints
  Magic's obstruction types (``obsli`` to ``obsm5``, unlocked with ``tech unlock``) over the regions
  wanted and the pins over them again, and writes ``lef write -pinonly``. The lower metals are obstructed
  over the whole macro, metal4 everywhere but the supply stripes, and metal5 over each unit, the RF
  corridor, the block's wiring above the stripes and the sequencer. The LEF is 7 kB, and the LEF check,
  DRC and LVS of both macros pass.
