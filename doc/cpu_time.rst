CPU time of the long benches
============================

Each long deck prints ngspice's own analysis time (``rusage time``) into its log. The figures below are
read from the logs of ``bash .ci/run`` on a clean clone of main, 2026-12-23, with an empty HOME
(``build/signoff/clasp_beam_shifter/spec/BENCH/CORNER/run.log``). Both cores were drawn and extracted,
with the fingers of each switch joined into one device (``scripts/own_extraction.tcl``). Every deck ran on
one core with ``num_threads=1``, the corners side by side on an 8-core machine.

============ ============ ============ ============ ==========
Bench        tt           ss_cold      ff_hot       Budget
============ ============ ============ ============ ==========
wake         242 s        246 s        239 s        480 s
function     318 s        278 s        300 s        480 s
compression  37 s         38 s         38 s         480 s
============ ============ ============ ============ ==========

Compression runs one transient a word and prints the analysis time after each, so its figure is the sum
of four lines. The nine long runs took 1,737 s of ngspice CPU. The whole of ``.ci/run`` took 6 min 54 s
of wall time and 30.8 CPU-minutes of user time (``time``), simulation, extraction, DRC, LVS and the two
planted faults included, against the 60 CPU-minute budget for simulation alone.

The long benches set ``minutes = 30``, so that a machine up to about five times slower than this one
still finishes them.

With one device per finger (72 a core) the wake transient took 397 s at tt in a separate run, against
242 s with the fingers joined. Function, which runs about a fifth longer than wake, was not run with
one device per finger.
