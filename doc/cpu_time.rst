CPU time of the long benches
============================

Each long deck prints ngspice's own analysis time (``rusage time``) into its log. The figures below are
read from the logs of ``bash .ci/run`` on a clean clone of main, 2026-12-23, with an empty HOME
(``build/signoff/clasp_beam_shifter/spec/BENCH/CORNER/run.log``), the run that gives the figures of the
datasheet. Every cell was drawn and extracted: both cores, with the fingers of each switch joined into
one device (``layout/own_extraction.tcl``), both bias drivers, and the sequencer as routed by the stock
flow (428 transistors and 1,540 capacitors), with counted intervals of 3 cycles. Every deck ran on one
core with ``num_threads=1``, the corners side by side on an 8-core machine.

============ ============ ============ ============ ==========
Bench        tt           ss_cold      ff_hot       Budget
============ ============ ============ ============ ==========
wake         327 s        345 s        311 s        480 s
function     264 s        228 s        253 s        480 s
compression  74 s         73 s         74 s         480 s
============ ============ ============ ============ ==========

Compression runs one transient a word and prints the analysis time after each, so its figure is the sum
of four lines. The nine long runs took 1,949 s (32.5 minutes) of ngspice CPU. The macro's supply-current
transient (``signoff/clasp_macro.toml``) took 19 s, and the ``model`` bench 88, 90 and 83 s of wall time
at tt, ss_cold and ff_hot (its folder's first and last file), on one core, fits included. The whole of
``.ci/run`` took 13 min 10 s of wall time and 48.9 CPU-minutes of user time (``time``), with the flow,
extraction, DRC, LVS of six configurations and the five planted faults included, against the 60
CPU-minute budget for simulation alone.

An earlier clean-clone run of the same circuits and decks, made while ``make convergence`` shared the
machine, gave the same figures to every printed digit in 11 min 13 s and 39.3 CPU-minutes, with wake 270
to 277 s, function 205 to 240 s and compression 81 to 90 s. The machine's speed varies by 20 to 40 %
between runs. On a machine 40 % slower than the faster run, wake at ss_cold would take about 480 s, at
its budget. Its length is set by the supply-current window (16 clock cycles from 300 ns after the last
switch change), not by the counted intervals. The long benches set ``minutes = 30``, so that a machine up
to about five times slower still finishes them.

Before this change the transients simulated the synthesised sequencer with counted intervals of 8 and
6 cycles. Its last clean-clone run took 11 min 8 s and 45.7 CPU-minutes, with wake 271 to 287 s,
function 318 to 337 s and compression 42 to 44 s (at 20 ps). The routed, extracted sequencer added
10 to 25 % to a transient at the same simulated time (one wake run at tt), and the intervals of 3 cycles cut the simulated
time of wake from 2.08 to 1.77 us and of function from 2.5 to 1.44 us. Compression moved from 20 to
10 ps (``doc/transient_accuracy.rst``), which took it from about 40 to 74 s.

With one device per finger (72 a core) the wake transient took 397 s at tt in a separate run of the
synthesised sequencer, against 242 s with the fingers joined.
