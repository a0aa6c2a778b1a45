Supply reach
============

A chip that places a macro builds its power grid with pdngen, and the grid must reach the macro's vdd
and vss pins wherever the macro lands. The stock sky130hd grid (``platforms/sky130hd/pdn.tcl`` under
the flow) runs 1.6 um metal4 straps vertically and 1.6 um metal5 straps horizontally on a 27.2 um
pitch, with VDD and VSS 13.6 um apart. Its macro grid joins the chip's metal5 to a macro's metal4 pins
only where a metal5 strap crosses them. A macro's supply pins must therefore be vertical metal4
stripes under a strip free of metal5 that is at least one pitch and one strap tall (28.8 um), so that
a whole strap of each net lies on them at any height.

``flow/supply_reach.tcl`` checks this in OpenROAD for one macro LEF. It reads the platform's tech and
cell LEFs and the macro, makes a die with rows, places ten fixed copies of the macro side by side,
each at its own vertical offset, and builds the stock grid with ``pdngen``. The macro's vdd and vss pins
are joined to the chip nets VDD and VSS. For each copy it then reads the grid's vias back from the
database and counts those that reach metal5 and sit on a vdd or vss pin shape.

To check both macros, draw them first and run::

   make supply-reach

``make test`` runs the same target before sign-off. A LEF of one macro alone can be checked with::

   tclsh flow/supply_reach_run.tcl --log-dir build/supply_reach path/to/macro.lef

Each run prints a line per offset and a verdict, and keeps the whole OpenROAD log in
``build/supply_reach/MACRO.log``::

   offset 0.00 um vdd 1 vss 2
   ...
   supply reach PASS: supply_stripes

Offsets
-------

The offsets are measured from the lowest placement, 30 um above the core edge. There the first VSS
strap is centred 10.8 um above the macro's origin and the first VDD strap 24.4 um above it. Eight
offsets step across one metal5 pitch, one lies off their lattice and one is a whole pitch up.

======== ==========================================================
Offset   Purpose
======== ==========================================================
0 um     lowest placement
3.4 um   steps of an eighth of the 27.2 um pitch, up to 23.8 um
1.3 um   a step off that lattice
27.2 um  one whole pitch, which must give the counts of 0 um
======== ==========================================================

Pass and fail
-------------

A macro passes when every offset gets at least one via to vdd and one to vss. It fails when any
count is zero, when the LEF is missing, can't be read, holds no single CLASS BLOCK macro, or lacks a
vdd or vss pin with shapes, and when pdngen stops with an error. ``flow/supply_reach_run.tcl`` also
fails a run whose output lines can't be read, whose verdict disagrees with its exit status or its
counts, or which stops or times out (300 s) without a verdict.

Note that pdngen sets a via only where the strap lies on the stripe by enough to hold the cut and its
metal4 enclosure, about 1.42 um of the strap's 1.6 um. A narrower overlap is reported as PDN-0110 in
the log and counts nothing. Other PDN-0110 warnings in the log come from the chip's own metal1 and
metal4 straps cut short at the macros' halos. A scan across one pitch in 0.05 um steps found a via of
each net at every offset for 1.6 um stripes 28.8 um tall, and 18 offsets without one for stripes
28.0 um tall.

Known answers
-------------

The unit tests (``tests/supply_reach.test``) run the check on small LEFs that ``tests/cases/supply_lefs.tcl``
writes into a scratch folder at each run.

======================= ============================================== ===============================
LEF                     Supply pins                                    Result
======================= ============================================== ===============================
``supply_stripes.lef``  one 2 um metal4 stripe of each net, 40 um tall  PASS, 1 or 2 vias a net
``supply_short.lef``    the same stripes, 19.8 um tall                 FAIL, 7 of 20 counts zero
``supply_fingers.lef``  metal3 fingers under open metal5               FAIL, every count zero
``supply_corner.lef``   metal3 and metal2 fingers at a corner, metal5  FAIL, pdngen stops (PDN-0006)
                        obstructed by one box
``supply_no_vss.lef``   vdd only                                       FAIL, no pin vss
``supply_garbled.lef``  a size that is not a number                    FAIL, LEF can't be read
======================= ============================================== ===============================

The 2-bit macro's LEF before the supply stripes failed like ``supply_corner.lef``. Its vss pin was a metal2 finger under
the metal3, metal4 and metal5 obstructions, so pdngen stopped with PDN-0006 before any via was set.
