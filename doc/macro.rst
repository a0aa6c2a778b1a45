Hard macro
==========

``clasp_macro`` is the drawn hard macro: ``rf_block`` (both switch cores and both bias drivers) and the
routed sequencer from the stock flow, side by side. The coils stay lumped models outside it, so every
coil pin lies on the top edge and every control and supply pin on the bottom edge. The wells of the
cores are inner nets of the macro and carry no diode.

To build it, run the flow first, since the macro reads the sequencer's routed GDS with its pins on
metal (``build/flow/sequencer.gds``)::

   make flow
   make macro

``make macro`` is the same as ``make layout``. It draws the cores and the bias driver
(``layout/cores.tcl``), then runs ``layout/macro.tcl`` twice in Magic, once for ``rf_block`` and once for
``clasp_macro`` (``doc/failures/second_gds_write.rst`` gives the reason). You get
``build/layout/clasp_macro.gds`` and ``build/layout/clasp_macro.lef``. The LEF is Magic's ``lef write
-hide``: CLASS BLOCK, each pin on its own net's metal, and everything else under obstructions.

.. image:: plots/clasp_macro_layout.png

Floorplan
---------

``rf_block`` is placed on the left with its coil edge at the top of the macro, and the sequencer on the
right, its bottom level with the block's control edge. A 6 um channel under the block carries b45 and
b90 on metal3 from the sequencer to the bit pins of the two drivers. The sequencer's side pins are
brought out on metal3 to metal2 descents in the gap between the two cells, and its bottom pins go
straight down on metal2. The assembly script only places cells and draws named straight wires. It
reads each sequencer pin and its edge from the GDS, so the wiring follows the pins when the flow places
them elsewhere, and it stops with an error when two pins lie too close for their vias. The present
flow puts no pin on the sequencer's top edge, so the route that the script has for one has not been
drawn yet.

No supply strap crosses a core. The block's metal3 straps run out of its right end into the gap, where
two metal4 risers take vdd and vss up to metal5 wires that lie on the sequencer's own metal5 supply
stripes. The cores join the straps at their control edge, as in ``rf_block``. The supply pins are the
block's own vdd and vss pins carried down to the bottom edge.

The macro is 365.9 by 151.8 um (55,537 um2).

Pins
----

The coil pins are metal5 pads of 4 by 2 um drawn over the ends of the block's RF stubs, each pair the
same in size, layer and length. The coil values are those of ``rf_coils`` in ``circuits/clasp_beam_shifter.spice``.

=============================== ============== =========================================================
Pin                             Layer, edge    Connects to
=============================== ============== =========================================================
x1_p, x1_n                      metal5, top    Ls45, from rf_in
x2_p, x2_n                      metal5, top    Lmid, hplp45 end
x3_p, x3_n                      metal5, top    Lmid, hplp90 end
x4_p, x4_n                      metal5, top    Ls90, towards rf_out
y45_p, y45_n                    metal5, top    Ends of the centre-tapped shunt coil Lp45, tap on vss
y90_p, y90_n                    metal5, top    Ends of the centre-tapped shunt coil Lp90, tap on vss
en, clk, word_0, word_1         metal2, bottom Sequencer inputs
ready                           metal2, bottom Sequencer output
vdd                             metal3, bottom Supply
vss                             metal2, bottom Ground, also the RF ground
=============================== ============== =========================================================

b45 and b90 are labelled in the top cell, so a testbench can probe them in the flat extraction
(``v(xdut.b45)``). They are not pins of the LEF.

Sign-off
--------

``signoff/clasp_macro.toml`` holds DRC (the kit's KLayout deck and Magic's full rules, over the
sequencer's standard cells too), LVS against ``circuits/clasp_macro.spice`` with the flow's netlist of
the sequencer, the LEF check and two rows on the extracted macro.

The supply-current bench, ``benches/macro_supply.sp``, clocks the macro at 16 MHz with word 11 held
and no RF tone. Every input is driven through 50 ohm with 1 ns edges, and the coils with 50 ohm to
ground on each RF port load the coil pins. ``benches/macro_supply_post.tcl`` takes the mean vdd current
over 16 clock cycles, from 300 ns after the last change of b45 or b90. It fails when either bit never
rises or when the window runs past the 2.1 us record, so a longer counted interval fails the row
instead of shortening the window. The row runs at tt alone, where the specification holds supply
current.

The wiring bench runs ``layout/wiring_capacitance.tcl`` on the macro's flat extraction. For each RF
node it sums Magic's capacitors and takes out those of the node's core port in the core's own
extraction (``build/extracted/hplp45.spice`` and ``hplp90.spice``, written by ``make extract``).

``signoff run signoff/clasp_macro.toml`` ends ``SIGNOFF PASS`` in ``bash .ci/run`` on a clean clone of
main, 2026-12-23:

=================================================== ========== ============ ======== =================
Figure                                              Limit      Value        Corner   Bench
=================================================== ========== ============ ======== =================
Supply current, clocked, word held                  10 uA      2.46 uA      tt       ``supply``
RF wiring capacitance outside the cores, worst node 20 fF      0.232 fF     none     ``wiring``
Area                                                reported   55,309 um2
=================================================== ========== ============ ======== =================

In that run b45 and b90 rose at 0.439 us, so the window opened at 0.739 us, and the analysis took
14 s. The current is mostly the routed clock tree, which runs whether ``en`` is high or not. Before the
counted intervals were shortened, a copy of the deck with more windows drew 2.95 uA before ``en`` rose
and 2.47 uA after ``ready``. ``wake`` in the whole-circuit configuration reads 2.62 uA at tt in the same
run, with an RF tone at -10 dBm.

The wiring adds the same capacitance to both pins of every pair:

==================== ===========
Nodes                Wiring (fF)
==================== ===========
x1_p, x1_n           0.222
x2_p, x2_n           0.222
x3_p, x3_n           0.232
x4_p, x4_n           0.222
y45_p, y45_n         0.212
y90_p, y90_n         0.212
==================== ===========

The configuration's planted fault, ``tests/faults/exchanged_driver_outputs.patch``, looks up the
driver outputs in the wrong order in ``draw_rf_block``. Each core's g_hp pin is then wired to its
driver's g_lp output, and the two jogs overlap on metal2. LVS of the macro catches it (314 nets in the
layout against 316 in the schematic).
