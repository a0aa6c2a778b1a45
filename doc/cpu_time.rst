CPU time of the long benches
============================

Each long deck prints ngspice's own analysis time (``rusage time``) into its log, and the model bench
prints its own CPU at the end of its command log. The figures below are read from the logs of
``bash .ci/run`` on a clean clone of main, 2026-12-23, with an empty HOME
(``build/signoff/CONFIG/spec/BENCH/CORNER/run.log`` and ``command.log``), the run that gives the
figures of the datasheet. Every cell was drawn and extracted, the fingers of each switch joined into one
device (``layout/own_extraction.tcl``), and both sequencers were simulated as routed by the stock flow
with their wiring capacitance placed to ground (``layout/grounded_coupling.tcl``). Every deck ran on one
core with ``num_threads=1``, and signoff ran the benches of a configuration side by side on 8 cores.

======================== ============ ============ ============ ==========
Bench                    tt           ss_cold      ff_hot       Budget
======================== ============ ============ ============ ==========
wake                     207 s        201 s        197 s        480 s
function                 157 s        155 s        170 s        480 s
compression              63 s         66 s         64 s         480 s
model                    73 s         73 s         80 s
function, 3-bit          655 s        671 s        685 s        480 s
compression, 3-bit       65 s         60 s         59 s         480 s
supply, 3-bit            26 s
model, 3-bit             151 s        167 s        179 s
======================== ============ ============ ============ ==========

The eight-word ``function`` run of the 3-bit variant misses its budget, and ``signoff/pending`` lists
it. The same deck took 385 s at tt with only two other transients on the machine, so most of the excess
comes from sharing the machine with the rest of the configuration. On 3 cores in another clean-clone run
it took 620 to 634 s, and that run's ``wake`` took 286 to 310 s against 197 to 207 s here, so the
machine itself was slower then (``doc/failures/sequencer_coupling_cpu.rst``).

Compression runs one transient a word and prints the analysis time after each, so its figure is their
sum. The planted fault ``unbiased_deep_nwell`` ran the 2-bit model bench again at three corners
(245 s), and the macro's supply-current transient took 25 s. The long decks and the supply decks took
3,527 s of ngspice CPU in all, and the model benches 968 s. The short decks (``sparam``, ``mismatch``,
``unit``, ``rf_sparam``, ``edge`` and their fault runs) print no analysis time, and their wall time,
which bounds their CPU, was 249 s in all. All simulation therefore took about 79 CPU-minutes, against
the 60 CPU-minute budget, and ``signoff/pending`` lists that too. The whole of ``.ci/run`` took
25 min 40 s of wall time and 86.8 CPU-minutes of user time (``time``), with both flows, extraction,
DRC and LVS of the six drawn configurations, and the six planted faults included.

A second clean-clone run, of the final code, was green in 26 min 3 s and 92.7 CPU-minutes of user
time, with every figure of the datasheet the same. The machine ran slower for the 2-bit decks and
faster for the 3-bit ones: ``wake`` took 300 to 321 s, ``function`` 240 to 254 s, the eight-word
``function`` 503 to 530 s, still over its budget, and all decks with an analysis time 3,738 s with the
model benches at 1,063 s.

Three changes were made for CPU before these figures:

- Both sequencers are simulated with their wiring capacitance to ground, each net's capacitance summed
  into one capacitor. That took the eight-word run from 580 to 385 s at tt, the 2-bit ``function`` from
  221 to 168 s and ``wake`` to 200 s, with the phase figures unchanged to 0.002 deg.
- The eight words' IIP3 takes two tones at +10 dBm alone, since the 0 dBm tones read 11 to 14 dB higher
  on every word at tt. That took the 3-bit model bench from 186 to about 150 s a corner.
- No 3-bit deck repeats a 2-bit deck at full length: wake-up comes from the first word of the
  eight-word run, supply current from a short deck with no RF tone, and compression runs word 000 with
  the swap straight and crossed rather than eight words.

A 25 ps step for the eight-word run was tried and not kept, because it read the slowest settling 156 ns
at ff_hot against 41 ns at 20 ps.

The long benches set ``minutes = 30``, so that a machine several times slower still finishes them.
