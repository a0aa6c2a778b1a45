Crossing runs
=============

The macro is signed off in CI at three corners: tt (1.80 V, 25 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). These put
every slow or fast effect at the same end of its range. The specification also asks for each block's
shortest bench to be run once, outside CI, where the ranges cross. For the RF path that bench is
``sparam``, and for the sequencer and the bias drivers it is ``wake``, the whole-circuit transient.

Crossings
---------

============== ======= ====== ====== ===================== ====================================
Crossing       Process Supply Temp   Resistors, capacitors Crosses
============== ======= ====== ====== ===================== ====================================
ss_hot         ss      1.62 V 85 C   high                  slow process at high temperature
ff_hot_low_vdd ff      1.62 V 85 C   low                   fast process at low supply
ss_cold_rc_low ss      1.62 V -20 C  low                   slow process, fast passives
ff_hot_rc_high ff      1.98 V 85 C   high                  fast process, slow passives
tt_cold        tt      1.80 V -20 C  typical               typical process, cold
tt_hot         tt      1.80 V 85 C   typical               typical process, hot
============== ======= ====== ====== ===================== ====================================

The corners are defined in ``crossings/clasp_beam_shifter_crossings.toml``. That file includes
``signoff/clasp_beam_shifter.toml`` whole and adds six ``[[corner]]`` entries, so the benches, cells,
netlists and ``[spice]`` settings are exactly those of sign-off. It lies outside ``signoff/`` because
CI runs every configuration there.

Running the crossings
---------------------

Run every crossing with::

    make crossings

This runs ``signoff sim`` for ``sparam`` and ``wake`` at one crossing after another, each into its own
folder ``build/crossings/CROSSING``, on two cores. A ``wake`` run takes several minutes, so the whole
target takes about six times that. When the runs are done, the script prints one table of the figures
that the rows judge, in the form used below.

You can run some benches alone, choose the number of cores, or print the table again from the last
runs without simulating:

.. code-block:: sh

    tclsh crossings/run.tcl sparam
    tclsh crossings/run.tcl -j 1 wake
    tclsh crossings/run.tcl --table

The Conditions column is read from the title line of the deck that ``signoff sim`` wrote
(``build/crossings/CROSSING/spec/BENCH/CROSSING/run.sp``), so it shows what was simulated, not what
was asked for. The same deck includes the kit's resistor and capacitor corner files (for example
``rescap/res_low__cap_low.spice`` at ss_cold_rc_low), which you can check there as well.

The script exits with an error when a run fails, when a row gives no value, or when a row that holds
at every corner (insertion loss, RMS phase error, return loss, wake-up) is not met. The table lists
each such row under Not met. A row that is not met at a crossing must be recorded as a listed miss
in ``signoff/pending``. The supply-current limit holds at the typical corner alone, so its figure is
printed for information and never counts as a miss.

Results
-------

The figures below come from ``make crossings`` of 2026-12-23 (``tclsh crossings/run.tcl sparam wake``),
with both cores drawn and extracted. The bias drivers and the sequencer are not drawn, so signoff labels
every run "schematic" in its Netlist column. Both benches ran at every crossing.

============== ==================================== =========== =============== =========== ============ ========
Crossing       Conditions                           IL max (dB) RMS error (deg) RL min (dB) Wake-up (us) Idd (uA)
============== ==================================== =========== =============== =========== ============ ========
ss_hot         ss, 1.62 V, 85 C, res high, cap high 2.01        0.55            16.62       0.72         0.78
ff_hot_low_vdd ff, 1.62 V, 85 C, res low, cap low   1.64        1.06            16.82       0.72         1.01
ss_cold_rc_low ss, 1.62 V, -20 C, res low, cap low  1.56        1.35            16.55       0.71         0.85
ff_hot_rc_high ff, 1.98 V, 85 C, res high, cap high 1.67        1.03            19.16       0.73         1.64
tt_cold        tt, 1.8 V, -20 C                     1.39        0.28            22.18       0.71         0.89
tt_hot         tt, 1.8 V, 85 C                      1.56        0.39            21.63       0.72         0.95
============== ==================================== =========== =============== =========== ============ ========

Every row is met at every crossing, so no crossing is kept as a row of its own or listed as a miss. The
slow process with fast passives (ss_cold_rc_low) gives the largest RMS phase error and the slow process at
85 C (ss_hot) the highest insertion loss. The fast process with slow passives (ff_hot_rc_high) draws
the most supply current, from leakage at 85 C, where that row is not judged. The whole target took
24 minutes of wall time on two cores.
