Hard macros
===========

``clasp_macro`` is the drawn 2-bit hard macro: ``rf_block`` (both switch cores and both bias drivers) and
the routed sequencer from the stock flow, side by side. ``clasp_macro3`` is the full-circle macro drawn
the same way: ``rf_block3`` (both cores, the polarity swap ``cross180`` between them and three bias
drivers) and the routed 3-bit sequencer. The coils stay lumped models outside both, so every coil pin
lies on the top edge, every control pin on the bottom edge, and the supply pins are metal4 stripes
across the control band. The wells of the cores and the swap are inner nets of each macro and carry no
diode.

To build them, run both flows first, since each macro reads its sequencer's routed GDS with its pins on
metal (``build/flow/sequencer.gds`` and ``build/flow3/sequencer3.gds``)::

   make flow flow3
   make macro

``make macro`` is the same as ``make layout``. It draws the cores, the swap and the bias driver
(``layout/cores.tcl``), then runs ``layout/macro.tcl`` in Magic once for each of ``rf_block``,
``rf_block3``, ``clasp_macro`` and ``clasp_macro3`` (``doc/failures/second_gds_write.rst`` gives the
reason). Both blocks are drawn by one procedure from their lists of units, and both macros by another.
You get ``build/layout/clasp_macro.gds``, ``clasp_macro3.gds`` and their LEFs, ``clasp_macro.lef`` and
``clasp_macro3.lef``. Each LEF is CLASS BLOCK, with each pin on its own net's metal and everything else
under obstructions (see LEF below).

.. image:: plots/clasp_macro_layout.png

Floorplan
---------

``rf_block`` is placed on the left with its coil edge at the top of the macro, and the sequencer on the
right, its bottom level with the block's control edge. A 6 um channel under the block carries b45 and
b90 on metal3 from the sequencer to the bit pins of the two drivers. The sequencer's side pins are
brought out on metal3 to metal2 descents in the gap between the two cells, and its bottom pins go
straight down on metal2. The assembly script only places cells and draws named straight wires. It
reads each sequencer pin and its edge from the GDS, so the wiring follows the pins when the flow places
them elsewhere, and it stops with an error when two pins lie too close for their vias. A pin on the
sequencer's top edge (word_0 and b45 of the 2-bit sequencer) goes up on metal2 to a metal3 track above
the sequencer and over to a descent on its left.

No supply strap crosses a core. The block's metal3 straps run out of its right end into the gap, where
two metal4 risers take vdd and vss up to metal5 wires that lie on the sequencer's own metal5 supply
stripes. The cores join the straps at their control edge, as in ``rf_block``.

The macro is 365.9 by 151.8 um (55,537 um2).

Supply pins
-----------

vdd and vss are vertical metal4 stripes across the control band under the block, 1.6 um wide and
alternating, one every 20 um from x = 4.8 um. Each stripe runs from y = 0.5 to 32.0 um and lands on its
own net's metal3 strap through a via3, and the straps join the sequencer's grid through the risers. The
band from y = 0 to 33.0 um and from the left edge to the risers holds no metal5 of the macro. It is
31.5 um tall where the stripes lie, more than the 28.8 um of one pitch and one strap of the stock
sky130hd grid (horizontal metal5 straps of 1.6 um on a 27.2 um pitch, VDD and VSS 13.6 um apart), so a
chip strap of each net crosses every stripe of its net at any vertical offset of the grid, and a macro
grid (``define_pdn_grid -macro``) can drop its vias there.

============= ======= =============== ================================= ===============================
Macro         Stripes Width           Stripe centres, vdd first (um)    Metal5-free band (um)
============= ======= =============== ================================= ===============================
clasp_macro   14      1.6 um          4.8 to 264.8, every 20            x 0 to 288.3, y 0 to 33.0
clasp_macro3  21      1.6 um          4.8 to 404.8, every 20            x 0 to 410.4, y 0 to 33.0
============= ======= =============== ================================= ===============================

LEF
---

Magic's ``lef write -hide`` obstructs a layer by the bounding box of all its shapes, which would cover
the stripes on metal4 and the band on metal5 (``doc/failures/lef_obstructions.rst``). So
``layout/macro.tcl`` writes the GDS first, then takes the instances out of the top cell, paints Magic's
obstruction types over the regions wanted, paints the pins over them again, and writes ``lef write
-pinonly``. Only the LEF sees that painting.

==================== ==========================================================================
Layer                Obstruction
==================== ==========================================================================
li1, metal1, metal3  The whole macro
metal2               The whole macro but the control pins at the bottom edge
metal4               The whole macro but the supply stripes
metal5               Each unit of the block, the RF corridor at the coil edge, the block's wiring
                     above the stripes, and the sequencer with its risers
==================== ==========================================================================

Each pin is its whole shape at the edge (a 4 by 2 um pad for a coil pin, the 0.4 um end of a control
line, a whole stripe for vdd and vss). vdd has USE POWER and vss USE GROUND.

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
vdd                             metal4 stripes Supply
vss                             metal4 stripes Ground, also the RF ground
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

``signoff run signoff/clasp_macro.toml`` ended ``SIGNOFF PASS`` in ``bash .ci/run`` on a clean clone of
main, 2026-12-23, before the supply stripes were added:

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

With the stripes and the LEF obstructions of this page, and the mid-node bleeds in the cores,
``signoff run signoff/clasp_macro.toml`` ended ``SIGNOFF PASS`` again in ``bash .ci/run`` on a clean
clone of main, 2026-12-23, with DRC zero, an LVS match, the LEF check passed, 2.45 uA of supply current
at tt, 0.232 fF on the worst RF node and 55,537 um2.

The configuration's planted fault, ``tests/faults/exchanged_driver_outputs.patch``, looks up the
driver outputs in the wrong order in ``draw_block``. Each core's g_hp pin is then wired to its
driver's g_lp output, and the two jogs overlap on metal2. LVS of the macro catches it (281 nets in the
layout against 283 in the schematic).

Full-circle macro
-----------------

``rf_block3`` places its units from left to right as listed, ``hplp45``, ``cross180`` and ``hplp90``,
6 um apart with their coil edges in line. The swap is shorter than the cores, so its RF stubs are as
short as theirs and its control lines run down from 73 um above the block's bottom edge. Its wells
come down near its centre line, where the cores' drivers sit, so its driver is placed beside them on the
left, on the 5 nm grid (``doc/failures/side_driver_via.rst``). The three output jogs of that driver then
leave in one direction, and they are stacked on three metal2 levels by reach, the farthest on top, so
that no descent crosses another jog. The block is 410.0 by 145.8 um (59,770 um2), and
``circuits/rf_block3.spice`` is its schematic.

``clasp_macro3`` places ``rf_block3`` and the 3-bit sequencer as ``clasp_macro`` places its parts, with
three channel tracks for b45, b90 and b180. The 3-bit sequencer has word_1, word_2, b90 and b180 on its
bottom edge and word_0, b45, clk and en on its left. The macro is 486.6 by 151.8 um (73,849 um2).
Its pins are those of ``clasp_macro`` with four more coil pins and word_2:

=============================== ============== =========================================================
Pin                             Layer, edge    Connects to
=============================== ============== =========================================================
c1_p, c1_n                      metal5, top    Lmid45, whose other end is x2_p, x2_n
c2_p, c2_n                      metal5, top    Lmid90, whose other end is x3_p, x3_n
word_2                          metal2, bottom Sequencer input, 180 deg
=============================== ============== =========================================================

The coil values are the l3 parameters of ``circuits/clasp_beam_shifter3.spice``.

``signoff/rf_block3.toml`` holds DRC, LVS and one row: the RMS phase error over the eight words and
the band, from ``benches/rf_block3_sparam.sp`` on the block's flat extraction with its ten coils between
100 ohm differential ports and b45, b90 and b180 driven through 50 ohm. Magic's linear well capacitors
count each junction once there. ``signoff/clasp_macro3.toml`` holds DRC, LVS, the LEF check, the supply
current (``benches/macro_supply3.sp``, word 111 held) and the RF wiring, which takes out the swap's own
capacitance as extracted alone (``build/extracted/cross180.spice``) beside the cores'. Both ended
``SIGNOFF PASS`` in the same clean-clone run:

=================================================== ========== ========= ========= ========= ==========
Figure                                              Limit      tt        ss_cold   ff_hot    Bench
=================================================== ========== ========= ========= ========= ==========
RMS phase error of rf_block3, eight words (deg)     at most 5  1.55      1.57      0.86      rf_sparam
Supply current of clasp_macro3, word held (uA)      at most 10 2.44                          supply
RF wiring outside the cores and the swap (fF)       at most 20 0.241                         wiring
Area of rf_block3 (um2)                             reported   59,770
Area of clasp_macro3 (um2)                          reported   73,849
=================================================== ========== ========= ========= ========= ==========

The design target of the RMS row is 2 deg at every corner. In the supply run b45, b90 and b180 rose at
0.439 us, so the window opened at 0.739 us. The wiring adds 0.21 to 0.24 fF to every RF node. On c2_p
and c2_n the macro's net reads 0.1 fF less than the swap's port alone, which the bench takes as
shielding by the neighbouring stubs and reports as 0.

``rf_block3.toml`` plants ``tests/faults/exchanged_swap_gates.patch``, which takes the gate outputs of a
driver beside its unit exchanged. The swap's straight gates are then fed from g_hp and its cross gates
from g_lp, with the jogs still apart and DRC clean, and LVS of the block catches it (the swap's gate
resistors on the wrong driver output).

.. image:: plots/clasp_macro3_layout.png
