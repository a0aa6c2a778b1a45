Global connection pattern matched no instance
=============================================

Symptom
  In the supply reach floorplan, pdngen warned ``PDN-0231 macro_0 is not connected to any power/ground
  nets`` and ``PDN-0189 Supply pin macro_0/vdd is not connected to any net`` for every copy, then
  built the grid with no via to the macros. No error was raised.

Cause
  ``add_global_connection -inst_pattern {^macro_}`` matched no instance. The instance and pin patterns
  are matched against the whole name, not searched within it, so a pattern that names only the start
  of the name matches nothing.

Fix
  The pattern covers the whole name (``macro_[0-9]+``). A run that connects nothing still gives zero
  counts, so the test fails instead of passing on an unconnected macro.
