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
Ls45       0.649 nH     0.434 nH    coil ``xls45_p``, ``xls45_n``
Cs45       3.279 pF     3.174 pF    MIM 39.68 x 39.68 um
Lp45       8.522 nH     6.370 nH    coil ``xlp45``, each half
Cp45       0.250 pF     0.191 pF    MIM 9.62 x 9.62 um
Ls90       1.351 nH     1.565 nH    coil ``xls90_p``, ``xls90_n``
Cs90       1.575 pF     1.259 pF    MIM 24.94 x 24.94 um
Lp90       4.612 nH     4.808 nH    coil ``xlp90``, each half
Cp90       0.461 pF     0.390 pF    MIM 13.82 x 13.82 um
Lmid       2.000 nH     2.295 nH    coil ``xlmid_p``, ``xlmid_n``
========== ============ =========== ============================

The textbook Cs and Cp include the switch off-state capacitance. The solved values are the MIM
capacitors alone, because the extracted switch network already carries that capacitance.

============================ ============ ===========
Figure (tt, cascade model)   Textbook     Solved
============================ ============ ===========
RMS phase error, band        3.64 deg     0.18 deg
Insertion loss, worst        2.60 dB      1.56 dB
Return loss, worst           12.1 dB      22.0 dB
============================ ============ ===========

The same values in the full schematic, run by ``signoff sim signoff/clasp_beam_shifter.toml sparam
--corner tt``, give 1.56 dB, 0.37 deg and 22.2 dB.
