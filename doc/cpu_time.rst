CPU time of the long benches
============================

Each long deck prints ngspice's own analysis time (``rusage time``) into its log. The figures below are
read from the logs of ``bash .ci/run`` on a clean clone of main, 2026-12-23, with an empty HOME
(``build/signoff/clasp_beam_shifter/spec/BENCH/CORNER/run.log``), the run that gives the figures of the
datasheet. Both cores were drawn and extracted, with the fingers of each switch joined into one device
(``layout/own_extraction.tcl``). Every deck ran on one core with ``num_threads=1``, the corners side by
side on an 8-core machine.

============ ============ ============ ============ ==========
Bench        tt           ss_cold      ff_hot       Budget
============ ============ ============ ============ ==========
wake         251 s        260 s        258 s        480 s
function     325 s        306 s        298 s        480 s
compression  39 s         40 s         38 s         480 s
============ ============ ============ ============ ==========

Compression runs one transient a word and prints the analysis time after each, so its figure is the sum
of four lines. The nine long runs took 1,815 s of ngspice CPU. The ``model`` bench took 80, 84 and 91 s
of wall time at tt, ss_cold and ff_hot (its folder's first and last file), on one core, fits included.
The stock flow took 62 s and the logic bench about a second. The whole of ``.ci/run`` took 11 min 2 s of
wall time and 43.7 CPU-minutes of user time (``time``), with the flow, extraction, DRC, LVS and the
four planted faults included, against the 60 CPU-minute budget for simulation alone. Two later
clean-clone runs gave the same figures. After the model decks were factored into shared pieces, the
run took 10 min 48 s and 43.2 CPU-minutes, with wake 259 to 267 s, function 306 to 311 s and
compression 40 to 42 s. After the settling check on the model's power steps, it took 11 min 8 s and
45.7 CPU-minutes, with wake 271 to 287 s, function 318 to 337 s and compression 42 to 44 s.

Two clean-clone runs of the commit before the model, logic and flow benches, on the same machine,
gave the same transistor figures to every printed digit. The first took 6 min 54 s and 30.8
CPU-minutes, with wake 239 to 246 s, function 278 to 318 s and compression 37 to 38 s. The second, an
hour later with nothing else running, took 35 to 40 % more CPU: wake 323 to 359 s, function 391 to
438 s and compression 47 to 52 s, 9 min 54 s of wall time and 42.9 CPU-minutes in all. The machine's speed
varies by that much between runs, so function at ff_hot had only about 10 % margin to its budget on a
slow run. At that time the phase settled at least 338 ns before ready at tt, against READY_CYCLES of
375 ns, which is why the counted intervals were shortened (below).

The long benches set ``minutes = 30``, so that a machine up to about five times slower than this one
still finishes them.

With one device per finger (72 a core) the wake transient took 397 s at tt in a separate run, against
242 s with the fingers joined. Function, which then ran about a fifth longer than wake, was not run with
one device per finger.

Routed sequencer and shorter counted intervals
----------------------------------------------

The wake and function transients simulate the sequencer as routed by the stock flow and extracted from
its GDS (428 transistors and 1,540 capacitors), with SETTLE_CYCLES and READY_CYCLES of 3 cycles each.
The shorter intervals cut the simulated time of wake from 2.08 to 1.77 us and of function from 2.5 to
1.44 us. Each bench was run once at each corner with ``signoff sim signoff/clasp_beam_shifter.toml
BENCH --corner CORNER``, two runs at a time, on the same kind of 8-core machine while other simulations
shared it. The analysis times (``Total analysis time`` in each ``run.log``) were:

============ ============ ============ ============ ==========
Bench        tt           ss_cold      ff_hot       Budget
============ ============ ============ ============ ==========
wake         243 s        230 s        225 s        480 s
function     188 s        189 s        193 s        480 s
============ ============ ============ ============ ==========

The faults check (``signoff run signoff/clasp_beam_shifter.toml --only faults -j 2``) first runs every
row once on a clean copy, one simulation at a time. In that run wake took 226, 224 and 230 s, function
183, 184 and 175 s and compression 38, 38 and 36 s at tt, ss_cold and ff_hot, and every row was met.
It also caught all three planted faults. The longest run of either set, wake at tt with 243 s, would
take about 340 s on a machine 40 % slower, which is within the budget.
These runs are not a CI run. The figures at the top of this page come from the last clean-clone run
before the change, with the synthesised sequencer and intervals of 8 and 6 cycles.
