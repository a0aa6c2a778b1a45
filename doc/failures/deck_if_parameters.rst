A .if in a deck voids the kit's parameters
==========================================

Symptom
  The first RF block deck chose its well junctions with ``.if (kit_wells == 1)`` around the two
  ``core_wells`` instances. ngspice stopped at once with "Undefined parameter" for the kit's own
  capacitor and resistor parameters (``crdlm1``, ``rrdl``, ``cp1f`` and others) and a fatal error. The
  same deck without the ``.if`` lines ran.

Cause
  The header that signoff writes includes the kit's model files ahead of the corner files that set
  those parameters. That order works while ngspice collects every parameter before it evaluates any,
  and fails once a ``.if`` makes it evaluate them in line order, which is the likely reason.

Fix
  No ``.if`` in a deck. The circuit and the four-word sweep are in ``benches/rf_block_sparam.inc``, which
  ``benches/rf_block_sparam.sp`` (Magic's well capacitors, signed off) and
  ``benches/rf_block_kit_wells.sp`` (the kit's diodes) include after setting ``kit_wells``. The
  configuration's ``rf_deck`` entry picks the deck.
