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

A second clean-clone run of the same commit's figures, made an hour later on the same machine with
nothing else running, gave the same figures to every printed digit but took 35 to 40 % more CPU: wake
323 to 359 s, function 391 to 438 s and compression 47 to 52 s, 9 min 54 s of wall time and 42.9
CPU-minutes in all. The machine's speed varies by that much between runs, so function at ff_hot has
only about 10 % margin to its budget on a slow run. The next lever is the function bench's counted
intervals: it settles at least 338 ns before ready at tt, against READY_CYCLES of 375 ns.

The long benches set ``minutes = 30``, so that a machine up to about five times slower than this one
still finishes them.

With one device per finger (72 a core) the wake transient took 397 s at tt in a separate run, against
242 s with the fingers joined. Function, which runs about a fifth longer than wake, was not run with
one device per finger.
