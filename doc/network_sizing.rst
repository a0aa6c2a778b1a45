Network sizing
==============

The coils and MIM capacitors of both units are solved with the switch networks in place, so that the
junction and well capacitance on every x, T and y node is part of the design and not an error on it.

How the values are found
------------------------

``make sizing`` extracts both drawn cores (``make extract``) and runs ``circuits/size_network.py`` on
the netlists that every bench simulates, so the junction areas, the wiring and the MIM bottom plates are
those of the layout. It takes each core, removes its MIM capacitors, brings its T nodes out, and
extracts the differential four-port (x_in, T, x_out, y) of the remaining switch network at tt with
ngspice's ``.sp`` analysis, over 2.40 to 2.48 GHz, in both switch states. The well junctions of
``core_wells`` are included with the drawn areas. The script then cascades both units with ideal MIM
values and lumped Q = 15 coils, and solves the nine values (Ls, Cs, Lp, Cp of each unit and the merged
inner coil) for the least RMS phase error, with return loss held above 22 dB and a small weight on
insertion loss. The textbook matched T-network values are the starting point. A capacitor whose side
would pass the generator's 30 um is split into equal parallel units.

The minimum is shallow, so runs from other starting points end at other values with the same figures.
After a change of the layout, solve once, enter the values, redraw, and check ``sparam``. A second
solve on the redrawn cores moves the bottom plates by a few femtofarads and is not needed.

Result
------

Run of ``make sizing`` at tt on the extracted cores of 2026-12-23, before the MIM sides below were
drawn:

========== ============ =========== ============================================
Element    Textbook     Solved      In the netlist
========== ============ =========== ============================================
Ls45       0.649 nH     0.581 nH    ``ls45``, coils ``xls45_p``, ``xls45_n``
Cs45       3.279 pF     2.660 pF    MIM 2 x 25.64 x 25.64 um
Lp45       8.522 nH     7.673 nH    ``lp45``, coil ``xlp45``, each half
Cp45       0.250 pF     0.131 pF    MIM 7.94 x 7.94 um
Ls90       1.351 nH     1.385 nH    ``ls90``, coils ``xls90_p``, ``xls90_n``
Cs90       1.575 pF     1.135 pF    MIM 23.67 x 23.67 um
Lp90       4.612 nH     4.521 nH    ``lp90``, coil ``xlp90``, each half
Cp90       0.461 pF     0.335 pF    MIM 12.78 x 12.78 um
Lmid       2.000 nH     2.706 nH    ``lmid``, coils ``xlmid_p``, ``xlmid_n``
========== ============ =========== ============================================

The textbook Cs and Cp include the switch off-state capacitance. The solved values are the MIM
capacitors alone, because the extracted switch network already carries that capacitance.

============================ ============ ===========
Figure (tt, cascade model)   Textbook     Solved
============================ ============ ===========
RMS phase error, band        9.92 deg     0.10 deg
Insertion loss, worst        4.08 dB      1.47 dB
Return loss, worst           8.2 dB       22.0 dB
============================ ============ ===========

With these values drawn, ``signoff sim signoff/clasp_beam_shifter.toml sparam --corner tt`` on the
extracted cores gives 1.47 dB, 0.31 deg and 22.0 dB. The difference from the cascade model is the bottom
plates of the resized capacitors.

The well junction diodes have their series resistance set to zero in the extraction, as in every bench,
because the kit's few pico-ohms upset the operating point (``doc/failures/well_junction_newton.rst``).
The earlier solutions on the schematic are replaced by this one.

The 3-bit variant
-----------------

The 3-bit variant places the drawn cores unchanged, so their MIM capacitors keep the values above and
only its six coils are solved again. ``python3 circuits/size_network.py --word-bits 3 --extracted``
extracts each drawn core with its capacitors as a three-port (x_in, x_out, y) in both states and the
drawn swap as a two-port (c1, c2) in both states, cascades them with the coils and solves the coils for
the least RMS phase error over the eight words, with the same return loss and loss weights. The 2-bit
coils, with Lmid split in proportion to Ls45 and Ls90, are the starting point. With the swap in the path
they give 0.54 deg, 2.11 dB and 11.8 dB at tt, because the swap adds its node capacitance on both sides
of the split coil.

Run at tt on the extracted cores and swap of 2026-12-23:

========== ============ =========== ==========================================
Coil       Start        Solved      In the netlist
========== ============ =========== ==========================================
Ls45       0.581 nH     0.661 nH    ``l3_s45``
Lmid45     0.800 nH     2.016 nH    ``l3_mid45``, hplp45 side of the swap
Lmid90     1.906 nH     2.907 nH    ``l3_mid90``, hplp90 side of the swap
Ls90       1.385 nH     1.652 nH    ``l3_s90``
Lp45       7.673 nH     7.146 nH    ``l3_p45``, each half
Lp90       4.521 nH     4.599 nH    ``l3_p90``, each half
========== ============ =========== ==========================================

The cascade gives 0.24 deg, 1.95 dB and 22.0 dB with these values, and ``sparam`` of
``signoff/clasp_beam_shifter3.toml`` 0.27 deg, 1.94 dB and 21.9 dB at tt. ``make sizing`` runs both
solves.
