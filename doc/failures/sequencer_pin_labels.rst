Routed sequencer did not match its netlist
==========================================

Symptom
  With the flow's ``6_final.gds`` as the sequencer's layout, ``signoff extract
  signoff/clasp_beam_shifter.toml sequencer`` extracted every signal port as a net apart from its route.
  With a copy whose pin shapes were also drawn on metal, it stopped at "the port word_0 has no label on
  a drawn shape of the top cell; the port word_1 has no label on a drawn shape of the top cell".

Cause
  The flow writes each pin on the pin purpose of its metal (69/16, 70/16, 72/16) and nothing on the
  drawing purpose under it, so Magic's input makes no metal of it and the route begins beyond the label.
  The flow also labels the word bus as ``word[0]`` and ``word[1]``, while the netlist that the benches
  simulate (``flow/netlist.tcl``) names those ports ``word_0`` and ``word_1``, as the macro does.

Fix
  ``make flow`` writes ``build/flow/sequencer.gds`` with ``flow/pin_shapes.py``. The copy adds every pin
  shape of the top cell to the drawing purpose of its metal (68 to 72 / 20) and renames the bus labels
  as the netlist does. It matched the routed netlist: 428 transistors, the tie cell's two poly
  resistors and 1,540 capacitors. Before the counted intervals were shortened, the copy without the
  renaming matched the flow's own CDL, whose ports keep the bus names (504 transistors).
