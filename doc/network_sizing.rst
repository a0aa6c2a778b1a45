Network sizing
==============

The coils and MIM capacitors of both units are solved with the switch networks in place, so that the
junction and well capacitance on every x, T and y node is part of the design and not an error on it.

How the values are found
------------------------

``make sizing`` runs ``scripts/size_network.py``. It takes each core, removes its MIM capacitors, brings
its T nodes out, and extracts the differential four-port (x_in, T, x_out, y) of the remaining switch
network at tt with ngspice's ``.sp`` analysis, over 2.40 to 2.48 GHz, in both switch states. The well
junctions of ``clasp_rf`` are included with their areas. The script then cascades both units with ideal
MIM values and lumped Q = 15 coils, and solves the nine values (Ls, Cs, Lp, Cp of each unit and the merged
inner coil) for the least RMS phase error, with return loss held above 22 dB and a small weight on
insertion loss. The textbook matched T-network values are the starting point.

Result
------

Run of ``scripts/size_network.py`` at tt on the schematic (switch widths as in ``circuits/hplp45.spice``
and ``circuits/hplp90.spice``):

========== ============ =========== ============================
Element    Textbook     Solved      In the netlist
========== ============ =========== ============================
Ls45       0.649 nH     0.694 nH    coil ``xls45_p``, ``xls45_n``
Cs45       3.279 pF     2.774 pF    MIM 37.09 x 37.09 um
Lp45       8.522 nH     8.265 nH    coil ``xlp45``, each half
Cp45       0.250 pF     0.166 pF    MIM 8.96 x 8.96 um
Ls90       1.351 nH     1.414 nH    coil ``xls90_p``, ``xls90_n``
Cs90       1.575 pF     1.351 pF    MIM 25.84 x 25.84 um
Lp90       4.612 nH     4.486 nH    coil ``xlp90``, each half
Cp90       0.461 pF     0.404 pF    MIM 14.07 x 14.07 um
Lmid       2.000 nH     2.435 nH    coil ``xlmid_p``, ``xlmid_n``
========== ============ =========== ============================

The textbook Cs and Cp include the switch off-state capacitance. The solved values are the MIM
capacitors alone, because the extracted switch network already carries that capacitance.

============================ ============ ===========
Figure (tt, cascade model)   Textbook     Solved
============================ ============ ===========
RMS phase error, band        4.04 deg     0.08 deg
Insertion loss, worst        2.55 dB      1.57 dB
Return loss, worst           12.3 dB      22.0 dB
============================ ============ ===========

The same values in the full schematic, run by ``signoff sim signoff/clasp_beam_shifter.toml sparam
--corner tt``, give 1.57 dB, 0.09 deg and 22.0 dB.

The well junction diodes have their series resistance set to zero in the extraction, as in every bench,
because the kit's few pico-ohms upset the operating point (``doc/failures/well_junction_newton.rst``).
Earlier solutions, on the upset operating point and with the switch junction perimeters counted
twice (``doc/failures/junction_perimeter.rst``), are replaced by this one.
