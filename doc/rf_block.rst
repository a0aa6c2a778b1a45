RF block and bias driver
========================

``rf_block`` is the drawn RF part of the macro: both switch cores, both bias drivers and the wiring
between them. The coils stay lumped models outside it, and the sequencer joins it one level up, in
the hard macro ``clasp_macro`` (``doc/macro.rst``).
``make layout`` draws the cores and the bias driver with ``layout/cores.tcl``, then places them in
``rf_block`` with ``layout/macro.tcl``. Each script only places cells from the kit's generators and
draws named straight wires, and each writes its GDS into ``build/layout/``.

Bias driver
-----------

The driver has three stages of one nfet and one pfet each, drawn as three columns, nfet below and pfet
above. g_lp is the bit inverted, g_hp is g_lp inverted, and the body stage has its gates on vdd, so it
holds the body line at vss. Each gate output feeds four gates through 40 kohm each, 10 kohm in all. The
output nfets are 1 um and the pfets 4 um, both near 1 kohm on at ss_cold, so an output steps to 90 % of
its swing at once and the core's own Rg Cg sets the gate settling. With 2 um pfets the schematic took
15 ns to reach 90 % at ss_cold. The g_hp and g_lp stages are the same cell of the script, with the same
output wire from the drains to the top edge. g_lp also carries the feed into the g_hp stage. The
schematic's junction areas and perimeters are the extracted ones.

========= ========= ===============================================
Port      Direction Description
========= ========= ===============================================
bit       input     b45 or b90, metal2 at the bottom edge
g_hp      output    Shunt-switch gate feeds, high in HP
g_lp      output    Series-switch gate feeds, high in LP
body      output    Body feeds, held at vss
vdd, vss  supply    metal1 rails across the cell
========= ========= ===============================================

``signoff/bias_driver.toml`` holds DRC, LVS and one row on the driver alone, ``benches/driver_edge.sp``:
the extracted driver with the hplp45 core's schematic, its well junctions, coils and 50 ohm ports as
the load, the bit driven through 50 ohm with 1 ns edges. The figure is the worst time from the bit at
half swing to g_hp or g_lp at 90 % of its swing, over both outputs and both edges. Its limit is a tenth
of the 0.35 us that the wake-up budget gives the gate nets.

======================= ======== ======== ======== ========
Figure                  Limit    tt       ss_cold  ff_hot
======================= ======== ======== ======== ========
Output edge, worst      35 ns    0.41 ns  1.30 ns  0.37 ns
Area                    reported 167 um2
======================= ======== ======== ======== ========

The models configuration gives the driver its layout, so every whole-circuit bench simulates the drawn,
extracted driver. With it, ``sparam`` at tt reads 1.4674 dB, 0.3144 deg and 22.029 dB, as with the
schematic driver, ``wake`` at tt read 0.716 us and 0.900 uA with the synthesised sequencer, and ``model`` at
tt reads 0.046 deg of model agreement. With the routed, extracted sequencer and counted intervals of 3
cycles, ``wake`` at tt reads 0.404 us and 2.62 uA in the clean-clone CI run, most of the current drawn
by the sequencer's clock tree (``doc/macro.rst``).

RF block
--------

The cores sit side by side, hplp45 on the left, with their coil edges in line at the top. Each RF pad
of a core gets a metal5 stub of 4 by 2 um that ends on the block's top edge and carries the pin, so the
two pins of a pair are mirror images about their core's centre line. Below the cores lies the control
band, 27 um deep under hplp45: the vss and vdd straps on metal3, the jogs of the driver outputs on
metal2, and the two drivers, each midway under the g_hp and g_lp pins of its core. The cores join vdd
and vss at their control edge, so no strap crosses a core. Every well pin runs straight down on metal1
to the control edge, b45 and b90 run down on metal2, and the supply pins sit at the left end of the
straps.

================================= ========= ==========================================
Port                              Direction Description
================================= ========= ==========================================
x1_p, x1_n                        inout     hplp45 input, to Ls45
x2_p, x2_n                        inout     hplp45 output, to Lmid
x3_p, x3_n                        inout     hplp90 input, to Lmid
x4_p, x4_n                        inout     hplp90 output, to Ls90
y45_p, y45_n, y90_p, y90_n        inout     Shunt nodes, to the halves of Lp45 and Lp90
b45, b90                          input     Unit bits
vdd, vss                          supply    vss is also the RF ground
pw45_1p to pw45_4n                inout     p-wells of hplp45, switch by switch
dnw45_p, dnw45_n                  inout     Deep n-wells of hplp45
pw90_1p to pw90_4n                inout     p-wells of hplp90
dnw90_p, dnw90_n                  inout     Deep n-wells of hplp90
================================= ========= ==========================================

In ``circuits/clasp_beam_shifter.spice``, ``clasp_rf`` is ``rf_block`` with its coils (``rf_coils``)
and the kit's well diodes (``core_wells``) on the well pins, and ``clasp_beam_shifter`` keeps its ports.

``signoff/rf_block.toml`` holds DRC, LVS and one row on the block alone, ``benches/rf_block_sparam.sp``:
the block's flat extraction with its coils between 100 ohm differential ports, b45 and b90 through
50 ohm, over the four words and the band, read by ``benches/sparam_post.tcl``. The figures below are
from ``bash .ci/run`` on a clean clone of main, 2026-12-23.

======================================= ======== ========== ======== ========
Figure                                  Limit    tt         ss_cold  ff_hot
======================================= ======== ========== ======== ========
RMS phase error, four words, band       5.0 deg  1.51 deg   1.69 deg 0.59 deg
Insertion loss, worst (printed, no row)          1.46 dB    1.65 dB  1.61 dB
Return loss, worst (printed, no row)             21.0 dB    18.9 dB  16.4 dB
Area                                    reported 41,963 um2
======================================= ======== ========== ======== ========

The block's wiring adds 0.21 to 0.23 fF to each RF pin, the same on both pins of a pair, against the
20 fF budget. The well pin wires add about 2.5 fF to each well of hplp45 and 5 fF to each well of hplp90,
whose control edge lies 29 um higher. These are sums of the capacitors on each net in Magic's extraction
of the block less those of the core extracted alone.

Well junctions
--------------

In the block's flat extraction Magic gives each p-well to deep n-well and deep n-well to substrate
junction once, as a linear capacitor, so the signed-off deck places no diode on the well pins. The
leaf-level runs of the macro take the other choice: the cores' own netlists without those capacitors,
and the kit's diodes of ``core_wells`` on the well pins. The block was run once each way at tt, and once
more at the other two corners, before the mid-node bleeds were added (they moved the signed-off row by
0.01 to 0.04 deg).

============================================== ========== ======== =========== ===========
Choice                                         Corner     IL       RMS error   Return loss
============================================== ========== ======== =========== ===========
Magic's capacitors (signed off)                tt         1.449 dB 1.481 deg   21.00 dB
Kit diodes on the wells, capacitors taken out  tt         1.469 dB 0.427 deg   21.49 dB
Magic's capacitors                             ss_cold    1.645 dB 1.652 deg   19.01 dB
Kit diodes                                     ss_cold    1.780 dB 0.585 deg   16.66 dB
Magic's capacitors                             ff_hot     1.587 dB 0.577 deg   16.51 dB
Kit diodes                                     ff_hot     1.578 dB 1.012 deg   16.73 dB
============================================== ========== ======== =========== ===========

At tt Magic's capacitors read 1.05 deg more RMS error. Magic's capacitor does not follow the junction's
reverse bias, while at 1.8 V the kit's pw2dn junction has 0.62 of its zero-bias capacitance and the
ps2dn junction 0.48, and it does not move with the capacitor corners either. The signed-off row
therefore reads high at tt and ss_cold and low at ff_hot. At tt and ss_cold it exceeds the 1.5 deg
design target (1.51 and 1.69 deg in the clean-clone run), with 3.3 deg left to the specification's limit. The kit-diode runs stay within
1.01 deg at all three corners. The network is not solved again on Magic's capacitors, because that
would tune it to a capacitance that the junctions do not have. The filter also takes out the well pin
wires' capacitance to the deep n-wells and the substrate, about 15 fF in all.

To repeat the comparison, extract the block with ``make extract``, which also writes its own netlist
through ``layout/own_extraction.tcl``, then run::

   signoff sim signoff/rf_block.toml rf_sparam --corner tt
   signoff sim signoff/rf_block.toml rf_sparam --corner tt \
       -D rf_netlist=build/extracted/own/rf_block.spice -D rf_deck=benches/rf_block_kit_wells.sp \
       --out build/signoff/rf_block.kit_wells

Both decks include ``benches/rf_block_sparam.inc`` and differ only in the diodes
(``doc/failures/deck_if_parameters.rst``).
