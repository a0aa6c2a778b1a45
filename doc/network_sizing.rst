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
Ls45       0.649 nH     0.535 nH    coil ``xls45_p``, ``xls45_n``
Cs45       3.279 pF     3.037 pF    MIM 38.82 x 38.82 um
Lp45       8.522 nH     6.942 nH    coil ``xlp45``, each half
Cp45       0.250 pF     0.181 pF    MIM 9.36 x 9.36 um
Ls90       1.351 nH     1.669 nH    coil ``xls90_p``, ``xls90_n``
Cs90       1.575 pF     1.216 pF    MIM 24.51 x 24.51 um
Lp90       4.612 nH     4.975 nH    coil ``xlp90``, each half
Cp90       0.461 pF     0.361 pF    MIM 13.29 x 13.29 um
Lmid       2.000 nH     2.462 nH    coil ``xlmid_p``, ``xlmid_n``
========== ============ =========== ============================

The textbook Cs and Cp include the switch off-state capacitance. The solved values are the MIM
capacitors alone, because the extracted switch network already carries that capacitance.

============================ ============ ===========
Figure (tt, cascade model)   Textbook     Solved
============================ ============ ===========
RMS phase error, band        4.25 deg     0.14 deg
Insertion loss, worst        2.62 dB      1.54 dB
Return loss, worst           12.1 dB      22.0 dB
============================ ============ ===========

The same values in the full schematic, run by ``signoff sim signoff/clasp_beam_shifter.toml sparam
--corner tt``, give 1.53 dB, 0.16 deg and 22.0 dB.

The well junction diodes have their series resistance set to zero in the extraction, as in every bench,
because the kit's few pico-ohms upset the operating point (``doc/failures/well_junction_newton.rst``).
An earlier solution on the upset operating point is replaced by this one.
