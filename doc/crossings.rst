Crossing runs
=============

The macro is signed off in CI at three corners: tt (1.80 V, 25 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). These put
every slow or fast effect at the same end of its range. The specification also asks for each block's
shortest bench to be run once, outside CI, where the ranges cross. For the RF path that bench is
``sparam``, and for the sequencer and the bias drivers it is ``wake``, the whole-circuit transient.
``function`` runs there too, because the counted intervals of the sequencer are sized from the
settling after each word change that it measures.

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

This runs ``signoff sim`` for ``sparam``, ``wake`` and ``function`` at one crossing after another, each
into its own folder ``build/crossings/CROSSING``, on two cores. ``wake`` and ``function`` take a few
minutes each, side by side, so the whole target takes about six times that. When the runs are done,
the script prints one table of the figures that the rows judge, in the form used below.

You can run some benches alone, choose the number of cores, or print the table again from the last
runs without simulating:

.. code-block:: sh

    tclsh crossings/run.tcl sparam
    tclsh crossings/run.tcl -j 1 wake function
    tclsh crossings/run.tcl --table

The Conditions column is read from the title line of the deck that ``signoff sim`` wrote
(``build/crossings/CROSSING/spec/BENCH/CROSSING/run.sp``), so it shows what was simulated, not what
was asked for. The same deck includes the kit's resistor and capacitor corner files (for example
``rescap/res_low__cap_low.spice`` at ss_cold_rc_low), which you can check there as well.

The script exits with an error when a run fails, when a row gives no value, or when a row that holds
at every corner (insertion loss, RMS phase error, return loss, wake-up, the whole circuit's RMS phase
error) is not met. The table lists each such row under Not met. A row that is not met at a crossing must be recorded as a listed miss
in ``signoff/pending``. The supply-current limit holds at the typical corner alone, so its figure is
printed for information and never counts as a miss.

Results
-------

The figures below come from ``make crossings`` (``tclsh crossings/run.tcl -j 2 sparam wake function``),
on a clean clone of main, 2026-12-23, with every cell drawn and extracted (both cores, both bias
drivers, and the sequencer as routed), and the counted intervals of 3 cycles. signoff labels every run
"configured" in its Netlist column. Every bench ran at every crossing.

============== ==================================== =========== =============== =========== ============ ======== ==================
Crossing       Conditions                           IL max (dB) RMS error (deg) RL min (dB) Wake-up (us) Idd (uA) Function RMS (deg)
============== ==================================== =========== =============== =========== ============ ======== ==================
ss_hot         ss, 1.62 V, 85 C, res high, cap high 2.01        0.55            16.62       0.41         3.53     0.74
ff_hot_low_vdd ff, 1.62 V, 85 C, res low, cap low   1.64        1.06            16.82       0.40         2.58     0.21
ss_cold_rc_low ss, 1.62 V, -20 C, res low, cap low  1.56        1.35            16.55       0.39         2.53     0.61
ff_hot_rc_high ff, 1.98 V, 85 C, res high, cap high 1.67        1.03            19.16       0.42         3.46     0.94
tt_cold        tt, 1.8 V, -20 C                     1.39        0.28            22.18       0.40         2.61     0.34
tt_hot         tt, 1.8 V, 85 C                      1.56        0.39            21.63       0.41         2.67     0.43
============== ==================================== =========== =============== =========== ============ ======== ==================

Every row is met at every crossing, so no crossing is kept as a row of its own or listed as a miss. The
slow process with fast passives (ss_cold_rc_low) gives the largest RMS phase error and the slow process at
85 C (ss_hot) the highest insertion loss and supply current, the latter not judged there.

``function`` also prints the settling of each word change, from the clock edge that applied it to the
last RF cycle more than 2 deg from the settled phase (``settling_max_ns``), and the least time by which
the phase settled before ``ready`` rose (``settle_margin_min_ns``). These set the counted intervals of
the sequencer. The wake-up step is the settling of the 135 deg step of ``wake``, taken from its wake-up
less the 365 ns from ``en`` to the applying edge.

============== ================== =================== ===================
Crossing       Word change (ns)   Wake-up step (ns)   Margin to ready (ns)
============== ================== =================== ===================
ss_hot         38.8               42.8                148.7
ff_hot_low_vdd 35.4               38.3                152.1
ss_cold_rc_low 25.5               29.2                161.9
ff_hot_rc_high 51.7               53.8                135.8
tt_cold        34.2               36.6                153.3
tt_hot         41.1               44.0                146.3
============== ================== =================== ===================

The fast process at 85 C with slow passives (ff_hot_rc_high) settles slowest. Its 53.8 ns is the figure from which both intervals (187.5 ns) are sized.
An earlier run with the bias drivers as schematics (2 um pfets) gave the same settling and margins
within 0.4 ns. The run of the three benches took 23 minutes in all, three runs at a time.
