Transient accuracy
==================

The ``wake``, ``function`` and ``compression`` benches integrate with Gear's second-order method under a
fixed step ceiling. Each deck sets that ceiling once, as ``.param tran_step``, passes it to its ``tran``
line and prints it into its log. At 20 ps a 2.44 GHz cycle holds about 20 points. Gear at a fixed step h
reads every capacitor and coil about (2 pi f h)^2 / 3 too large and adds a loss of (2 pi f h)^3 / 4 of its
reactance. At 20 ps that is 3.1 % and a Q near 140, so the network is simulated roughly as if at 2.52 GHz
and with extra loss. At 5 ps it is 0.2 % and a Q near 9,000. A single RC section at 2.44 GHz moved by
0.59 deg and 0.15 dB from 5 ps to 20 ps, where these terms give 0.63 deg and 0.16 dB.

Because these terms fall with the square and the cube of the step, a run at a quarter of the step lies
within about a sixteenth of the converged figure, and the difference between the two runs is the error of
the normal step. The check below makes that comparison for every figure that a row judges. The
exception is ``compression``, whose device bypass adds an error of its own (see below).

Running the check
-----------------

After ``make extract``, run::

    make convergence

For ``wake``, ``function`` and ``compression`` in turn, this reads ``tran_step`` from the deck and runs::

    signoff sim signoff/clasp_beam_shifter.toml BENCH --corner ss_cold --at tran_step=STEP,QUARTER -j 2 --out build/convergence/BENCH

so the two runs of one bench go side by side on two cores. The quarter-step runs of ``wake`` and
``function`` take about 16 and 18 minutes, so the whole target takes about 40 minutes. The script then
prints two tables, the figures at both steps with their difference and the ngspice analysis time of each
run, and writes them to ``build/convergence/table.rst``.

You can run one bench, choose another corner, or print the tables again from the last runs:

.. code-block:: sh

    tclsh benches/convergence.tcl function
    tclsh benches/convergence.tcl --corner tt wake
    tclsh benches/convergence.tcl --table

The script reads each run's step from its own log, not from the command, and pairs the two runs only if
their steps are exactly a factor of 4 apart. It exits with an error when ``signoff sim`` fails, when a
post script fails, or when a figure, the step or the analysis time is missing from a log or is not a
number.

Results
-------

The figures below come from ``make convergence`` of 2026-12-23 at ss_cold, with both cores drawn and
extracted, the synthesised sequencer as in CI, and every deck at 20 ps. The CPU figures are ngspice's own
analysis times. The machine was shared with other simulations (a load average of 3 to 11 on 8 cores).

=========== ========================================= =========== =========== ==========
Bench       Figure                                    20 ps       5 ps        Difference
=========== ========================================= =========== =========== ==========
wake        Wake-up (``wake_us``)                     0.71147 us  0.71187 us  -0.0004 us
wake        Supply current (``idd_ua``)               0.84471 uA  0.69828 uA  +0.146 uA
function    RMS phase error (``rms_phase_error_deg``) 0.88439 deg 0.47871 deg +0.406 deg
function    Settle margin (``settle_margin_min_ns``)  343.52 ns   343.11 ns   +0.41 ns
compression Input P1dB (``p1db_dbm``)                 14.637 dBm  14.955 dBm  -0.318 dB
=========== ========================================= =========== =========== ==========

=========== ============ =========== =====
Bench       CPU at 20 ps CPU at 5 ps Ratio
=========== ============ =========== =====
wake        232 s        942 s       4.06
function    284 s        1,097 s     3.87
compression 37 s         111 s       3.01
=========== ============ =========== =====

The ``function`` figure at 20 ps is about twice the converged one. An S-parameter analysis of the same RF
path at ss_cold and 2.44 GHz (the transistor cascade of the ``model`` bench) gives relative phases of
44.24, 90.46 and 134.81 deg and an RMS error of 0.454 deg. The transient gives 44.26, 90.60 and 135.08 deg
(0.479 deg) at 5 ps and 44.28, 91.30 and 135.96 deg (0.884 deg) at 20 ps, so the 5 ps run is within
0.03 deg of the converged figure. The absolute insertion phase of the reference word also moves, by 5.0
deg from 20 ps to 5 ps, which the wake-up figure does not see because it compares phases of one run.

The supply current at ss_cold reads 0.15 uA (21 %) higher at 20 ps. Its cause was not traced. The row
holds at tt alone, where the figure is 0.9 uA against a limit of 10 uA.

Device bypass in compression
----------------------------

In ``compression`` the difference between two steps is not the whole error, because device bypass
(``bypass=1`` on the deck's option line) adds one of its own that grows as the step shrinks. The same
deck without bypass, run from a copy outside the project with every other line unchanged, converges.
At ss_cold the worst-word P1dB and the reference gain of word 00 read:

====== ============ =============== =============== =========== ==============
Step   P1dB, bypass P1dB, no bypass Gain 00, bypass CPU, bypass CPU, no bypass
====== ============ =============== =============== =========== ==============
20 ps  14.637 dBm   14.682 dBm      -2.082 dB       37 s        42 s
10 ps  14.911 dBm   14.960 dBm      -1.751 dB       63 s        68 s
5 ps   14.955 dBm   15.086 dBm      -1.696 dB       111 s       124 s
2.5 ps 14.583 dBm   15.129 dBm      -1.685 dB       226 s       244 s
====== ============ =============== =============== =========== ==============

Without bypass P1dB converges towards about 15.15 dBm. With bypass it reads low at every step, by 0.24 dB
at 10 ps and by 0.57 dB at 2.5 ps, so the quarter-step run of ``make convergence`` for ``compression``
overstates the error of its normal step. The linear gain is not affected (-1.693 dB without bypass at
5 ps). Every error reads P1dB low, which is the safe side of a lower limit. Bypass saves only about 10 %
of the run time here, since compression has no logic. Running ``compression`` without bypass at 5 ps
would bring its error near 0.06 dB for 124 s. ``wake`` and ``function`` need bypass, because without it
both stop at the first falling clock edge after ``en`` (93.75 ns, "Timestep too small").

Choice of step
--------------

A step is chosen so that its error stays well inside the row's margin and the deck stays within 8
minutes of ngspice CPU with room for a machine 40 % slower, that is within about 343 s here.

=========== ===== ============================== ================== ========== =========
Bench       Step  Error of the judged figure     Margin at ss_cold  CPU before CPU after
=========== ===== ============================== ================== ========== =========
wake        20 ps 0.4 ns and 0.15 uA             0.79 us and 9.2 uA 232 s      232 s
function    20 ps 0.41 deg (0.43 deg against AC) 4.1 deg            284 s      284 s
compression 10 ps -0.24 dB (-0.51 dB at 20 ps)   11.6 dB            37 s       63 s
=========== ===== ============================== ================== ========== =========

``wake`` and ``function`` keep 20 ps. Their run time grows in proportion to 1/h, so 10 ps would take
about 570 s for ``function``, over the 480 s budget. Their errors are a tenth of the margin or less. Note
that ngspice 45 holds one step ceiling for a whole transient: it reads the ceiling once when the analysis
starts, a ``resume`` after ``stop`` keeps it, and breakpoints drop the integration to first order, which
damps more than Gear at the same step. A finer step over the measuring windows alone would therefore need
a second transient started from the state of the first, which ngspice cannot do. A finer step fits only
once the decks are about half as long.

``compression`` moves to 10 ps, which cuts its gain error from 0.40 to 0.07 dB and its P1dB error from
0.51 to 0.24 dB, for 26 s more at each corner. A smaller step gains nothing while the deck uses bypass.
At 10 ps the worst-word P1dB is 15.21 dBm at tt and 15.52 dBm at ff_hot, against 14.96 and 15.26 dBm at
20 ps in the sign-off run of the datasheet, with 62 and 63 s of analysis time and every power step settled.

The run at 10 ps and 2.5 ps (``tclsh benches/convergence.tcl compression``) gave:

=========== ========================= ========== ========== ==========
Bench       Figure                    10 ps      2.5 ps     Difference
=========== ========================= ========== ========== ==========
compression Input P1dB (``p1db_dbm``) 14.911 dBm 14.583 dBm +0.328 dB
=========== ========================= ========== ========== ==========

Its difference is the bypass error of the 2.5 ps run, as described above.

Model bench
-----------

The ``model`` bench runs transients of its own. The power sweeps and control steps of the extracted units
use Gear with a ceiling of one sample, 12.8 ps (32 samples a cycle). Its model runs use trapezoidal
integration, with 6.4 ps for the control steps and 3.2 ps with ``reltol=1e-4`` for the two-tone runs,
which set the IIP3 figure. The ceiling of the transistor transients is ``tran_step`` when
``signoff sim --at tran_step=...`` sets it. At tt, 12.8 ps against 3.2 ps gave:

===================================== ========== ========== ==========
Figure                                12.8 ps    3.2 ps     Difference
===================================== ========== ========== ==========
IIP3, worst word (``iip3_dbm``)       22.402 dBm 22.392 dBm +0.010 dB
Model agreement (``phase_delta_deg``) 0.0457 deg 0.0457 deg 0
Settling of hplp45, up                34.71 ns   34.71 ns   0
Settling of hplp45, down              20.37 ns   20.37 ns   0
Settling of hplp90, up                37.99 ns   37.99 ns   0
Settling of hplp90, down              19.96 ns   19.96 ns   0
===================================== ========== ========== ==========

The IIP3 of word 11 and the IIP3 at 0 dBm a tone, which are printed but are not the worst case, moved
by up to 4.7 dB and 2.9 dB, because their third-order products lie near the numerical floor. The phase
agreement comes from S-parameter analyses and does not depend on the step. The bench took 82 s at 12.8 ps
and 158 s at 3.2 ps of wall time. It was checked at tt only.
