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

After ``make flow`` and ``make extract``, run::

    make convergence

For each transient bench in turn (``wake``, ``function`` and ``compression`` of the whole circuit,
``supply`` of the macro and ``edge`` of the bias driver), this reads ``tran_step`` from the deck and
runs::

    signoff sim CONFIG BENCH --corner CORNER --at tran_step=STEP,QUARTER -j 2 --out build/convergence/BENCH

so the two runs of one bench go side by side on two cores. Every bench runs at ss_cold, where the error
was first seen, except ``supply``, which runs at tt, the only corner of its row. The quarter-step runs
of ``wake`` and ``function`` take about 16 and 12 minutes, so the whole target takes about 35 minutes.
The script then prints two tables, the figures at both steps with their difference and the ngspice
analysis time of each run, and writes them to ``build/convergence/table.rst``.

You can run one bench, choose another corner for every bench, or print the tables again from the last
runs:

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

The figures below come from ``make convergence`` of 2026-12-23 on the decks as signed off: every cell
drawn and extracted, the routed sequencer, counted intervals of 3 cycles. ``wake``, ``function`` and
``compression`` ran in one clone of main, ``supply`` and ``edge`` in another at the same commit of the
circuits and decks. The CPU figures are ngspice's own analysis times, on a machine shared with other
simulations.

=========== ========================================= ========= ========== ========== ==========
Bench       Figure                                    Corner    Step       Quarter    Difference
=========== ========================================= ========= ========== ========== ==========
wake        Wake-up (``wake_us``)                     ss_cold   0.4004 us  0.4008 us  -0.0004 us
wake        Supply current (``idd_ua``)               ss_cold   2.526 uA   2.380 uA   +0.145 uA
function    RMS phase error (``rms_phase_error_deg``) ss_cold   0.804 deg  0.459 deg  +0.345 deg
function    Settle margin (``settle_margin_min_ns``)  ss_cold   155.34 ns  155.34 ns  +0.005 ns
compression Input P1dB (``p1db_dbm``)                 ss_cold   14.908 dBm 14.583 dBm +0.325 dB
supply      Macro supply current (``idd_ua``)         tt        2.462 uA   2.514 uA   -0.052 uA
edge        Driver output edge (``edge_ns``)          ss_cold   1.3025 ns  1.3028 ns  -0.0003 ns
=========== ========================================= ========= ========== ========== ==========

=========== ====== ======= ============ ======= =====
Bench       Step   CPU (s) Quarter step CPU (s) Ratio
=========== ====== ======= ============ ======= =====
wake        20 ps  274     5 ps         973     3.55
function    20 ps  189     5 ps         720     3.80
compression 10 ps  68      2.5 ps       228     3.36
supply      1 ns   17      250 ps       30      1.80
edge        100 ps 1       25 ps        3       3.79
=========== ====== ======= ============ ======= =====

For ``supply`` and ``edge``, which carry no RF tone, the step is the ceiling of the ``tran`` line and
the clock and bit edges set the steps that ngspice takes. The ``function`` figure at 20 ps is close to
twice the converged one, as first seen with the earlier, longer decks (0.884 against 0.479 deg). An
S-parameter analysis of the same RF path at ss_cold and 2.44 GHz (the transistor cascade of the
``model`` bench) gave an RMS error of 0.454 deg then, so the 5 ps run lies within about 0.03 deg of the
converged figure. The supply current of ``wake`` at ss_cold reads 0.15 uA (6 %) higher at 20 ps. Its
cause was not traced. The row holds at tt alone, where the figure is 2.62 uA against a limit of 10 uA.

Device bypass in compression
----------------------------

In ``compression`` the difference between two steps is not the whole error, because device bypass
(``bypass=1`` on the deck's option line) adds one of its own that grows as the step shrinks. The same
deck without bypass, run from a copy outside the project with every other line unchanged, converges.
At ss_cold the worst-word P1dB and the reference gain of word 00 read as below. These runs were made
before the bias driver was drawn, and at 10 ps the signed-off deck now reads 14.908 dBm, against 14.911
dBm then.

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
5 ps). Every error reads P1dB low, which is the safe side of a lower limit. Bypass saved only about 10 %
of the run time in those runs. In the present deck, with the mid-node bleeds and the held step, a copy
without bypass took 2.5 to 2.7 times as long (below), so P1dB is still read with bypass. ``wake`` and ``function`` need bypass, because without it
both stop at the first falling clock edge after ``en`` (93.75 ns, "Timestep too small").

Device bypass and the switch voltages
-------------------------------------

The rows at the stated maximum input judge the voltages of nodes that sit behind 20 to 40 kohm and carry
almost no DC current: the p-wells, the stack mid nodes and the gates. Bypass keeps a device's last
evaluation while its terminal voltages move less than the tolerance, so it leaves such nodes where they
were. Copies of the sign-off decks of the clean-clone run of 2026-12-24 (``compression`` of both
variants with the stated maximum at +4 dBm and one transient a word), run with ``bypass=0`` and every
other line unchanged, read:

=================================== =========== ========== =========== =========== ========== ===========
At +4 dBm, bypass / no bypass       2-bit tt    ss_cold    ff_hot      3-bit tt    ss_cold    ff_hot
=================================== =========== ========== =========== =========== ========== ===========
Largest forward voltage (V)         0.257/0.228 0.298/0.259 0.222/0.206 0.257/0.224 0.291/0.253 0.235/0.224
Largest judged voltage (V)          0.384/0.370 0.429/0.412 0.357/0.347 0.382/0.362 0.417/0.400 0.393/0.387
Input where forward reaches 0.3 V   +5.7/+6.5   +4.1/+5.3  +7.1/+7.5   +5.7/+6.7   +4.4/+5.6  +6.5/+6.8
Worst-word P1dB (dBm)               15.23/15.27 14.92/14.97 15.54/15.59 14.30/14.33 14.58/14.61 13.43/13.50
Analysis time, all words (s)        108/289     110/278    118/278     90/246      99/268     91/244
=================================== =========== ========== =========== =========== ========== ===========

The times with bypass are the CI run's; those without come from the six copies run side by side on 8
cores. With bypass the forward voltage read 12 to 38 mV high and the judged voltage 6 to 20 mV high, but
the reverse junction voltage read up to 38 mV low, so the error is not on the safe side by design. In the
sweep from +10 to +22 dBm bypass moved the drain-source, gate and reverse junction voltages by up to
18 mV and the forward voltages by up to 7 mV; the p-well to deep n-well voltage, reverse-biased by 0.32
to 1.54 V there, moved by up to 0.26 V. Almost all of the extra time without bypass lies in that sweep: the
transient to the end of the held step took 8 to 13 s a word without bypass and 6 to 8 s with it, each
run side by side with others on the 8 cores.

``compression`` therefore runs two transients a word: one without bypass to the end of the step at the
stated maximum, which gives the switch voltages of the reference step and of that step, and one with
bypass over the whole plan, which gives P1dB and the switch voltages of the sweep. An option set at a
``stop`` does not reach the transient that ``resume`` continues (tried: the readings and the time did
not change), so the two can't share one run. At ss_cold the judged figures of that deck equal those of
the copy without bypass to the printed digit, and P1dB equals that of the deck with bypass.

Read without bypass, the lowest input at which a judged voltage reaches the kit's range is +5.3 dBm (the
2-bit macro at ss_cold), so the stated maximum input is now +5 dBm. At +5 dBm and ss_cold the 2-bit
forward voltage reads 0.290 V without bypass and 0.325 V with it, so with bypass the row would have
failed on the reading alone. The step converges without bypass (2-bit, ss_cold, +5 dBm, runs of
2026-12-24):

====== ========================= =========================== =================
Step   Forward, no bypass        Forward, bypass             Judged, no bypass
====== ========================= =========================== =================
10 ps  0.2900 V                  0.3251 V                    0.4620 V
2.5 ps 0.2857 V                  no figure (see below)       0.4556 V
====== ========================= =========================== =================

With bypass at 2.5 ps the forward voltage of u90_ss1_p in word 11 still moved 11.4 mV over the last
100 ns of the held step, so the post script failed the step and gave no figure. Without bypass the 10 ps
row reads about 4 mV high, and ``make convergence`` now prints the forward voltage beside P1dB.

``make hot-switching`` runs without bypass. At +4 dBm, before the stated maximum was restated, the
largest forward voltage through the word change read 0.329/0.307, 0.368/0.336 and 0.294/0.281 V (2-bit,
tt, ss_cold, ff_hot, bypass / no bypass) and 0.339/0.305, 0.366/0.335 and 0.305/0.286 V (3-bit); the
judged peak, a gate voltage, moved by 5 mV or less. The run time was the same either way, 10 to 16 s a
transient.

Choice of step
--------------

A step is chosen so that its error stays well inside the row's margin and the deck stays within 8
minutes of ngspice CPU with room for a machine 40 % slower, that is within about 343 s here.

=========== ====== ============================== =================== =========
Bench       Step   Error of the judged figure     Margin at the corner CPU
=========== ====== ============================== =================== =========
wake        20 ps  0.4 ns and 0.15 uA             1.10 us and 7.4 uA  274 s
function    20 ps  0.35 deg                       4.2 deg             189 s
compression 10 ps  -0.24 dB (bypass, see above)   11.9 dB             68 s
supply      1 ns   -0.05 uA                       7.5 uA              17 s
edge        100 ps 0.3 ps                         33.7 ns             1 s
=========== ====== ============================== =================== =========

``wake`` and ``function`` keep 20 ps. Their run time grows in proportion to 1/h, so 10 ps would take
``wake`` near 550 s, over the 480 s budget, and ``function`` near 380 s, over the room kept for a slower
machine. Their errors are a tenth of the margin or less. Note that ngspice 45 holds one step ceiling for
a whole transient: it reads the ceiling once when the analysis starts, a ``resume`` after ``stop`` keeps
it, and breakpoints drop the integration to first order, which damps more than Gear at the same step. A
finer step over the measuring windows alone would therefore need a second transient started from the
state of the first, which ngspice cannot do.

``compression`` moved from 20 to 10 ps, which cut its gain error from 0.40 to 0.07 dB and its P1dB
error from 0.51 to 0.24 dB, for about 30 s more at each corner. A smaller step gains nothing while the
deck uses bypass. ``supply`` and ``edge`` keep their ceilings, whose errors are far below a tenth of the
margin.

The datasheet gives each of these errors beside its transient figure.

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
