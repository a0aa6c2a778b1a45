Floorplan without a netlist
===========================

Symptom
  ``initialize_floorplan`` in the supply reach test stopped with ``Error: no network has been linked``.
  The first stand-in, ``odb::Rect 0 0 x y``, stopped with ``Wrong number or type of arguments for
  overloaded function 'new_Rect'``.

Cause
  The test reads LEFs only and has no Verilog to link, and ``initialize_floorplan`` needs a linked
  network. In OpenROAD's Tcl, ``odb::Rect`` with coordinates is not the constructor.

Fix
  The test makes the chip and block with ``odb::dbChip_create`` and ``odb::dbBlock_create``, sets the
  die and core areas with ``odb::new_Rect``, and fills the core with unithd rows through
  ``odb::dbRow_create`` before ``cut_rows``. No netlist file is written.
