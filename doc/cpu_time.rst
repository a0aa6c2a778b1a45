CPU time of the long benches
============================

Each deck prints ngspice's own analysis time (``rusage time``) into its log, so the figures below are
read from the logs of ``signoff run signoff/clasp_beam_shifter.toml`` inside ``.ci/run`` on a clean clone,
2026-12-22 (``build/signoff/clasp_beam_shifter/spec/BENCH/CORNER/run.log``), on the schematic. Every deck ran on one
core with ``num_threads=1``, three corners side by side on an 8-core machine.

============ ============ ============ ============ ==========
Bench        tt           ss_cold      ff_hot       Budget
============ ============ ============ ============ ==========
wake         263 s        250 s        261 s        15 min
function     314 s        299 s        314 s        15 min
compression  17 s         17 s         16 s         10 min
============ ============ ============ ============ ==========

The compression figure is ngspice's analysis time of the last of its four transients, one for each word,
so the deck takes about four times as long (the whole bench ran in 71 s at tt under ``signoff sim``).
On a clean clone the whole of ``.ci/run`` took 410 s of wall time, of which the spec check took 388 s.

The extracted cores are not drawn yet. Once they are, the cores are simulated finger by finger and these
times must be taken again before finger widths are fixed.
