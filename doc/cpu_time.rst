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
wake                     139 s        145 s        156 s        480 s
function                 216 s        212 s        188 s        480 s
compression              101 s        100 s        99 s         480 s
model                    94 s         95 s         91 s
function, 3-bit          481 s        448 s        476 s        480 s
compression, 3-bit       84 s         79 s         79 s         480 s
supply, 3-bit            38 s
model, 3-bit             133 s        133 s        137 s
======================== ============ ============ ============ ==========

The eight-word ``function`` run of the 3-bit variant took 481 s at tt, 1 s over its budget, and
``signoff/pending`` lists it. In the two earlier clean-clone runs the same deck took 503 to 685 s, and
385 s at tt with only two other transients on the machine, so the figure moves with the load on the
machine by more than its margin.

Compression runs one transient a word and prints the analysis time after each, so its figure is their
sum. It now holds a step at the stated maximum RF input for 200 ns, which took it from 63 to 66 s to
about 100 s a corner. The planted fault ``unbiased_deep_nwell`` ran the 2-bit model bench again at three
corners (273 s), and the macros' supply-current transients took 17 s (``clasp_macro``) and 28 s
(``clasp_macro3``). The long decks and the supply decks took 3,085 s of ngspice CPU in all, and the
model benches 956 s. The short decks (``sparam``, ``mismatch``, ``unit``, ``rf_sparam``, ``edge``) print
no analysis time. Run again one at a time on the same netlists, all of them at every corner took 118 s
of user CPU with signoff's own work included, and the two fault runs that repeat ``sparam`` and
``unit`` about 17 s more. All simulation therefore took about 70 CPU-minutes, against the 60 CPU-minute
budget, and ``signoff/pending`` lists that too. The whole of ``.ci/run`` took 26 min 39 s of wall time
and 83.6 CPU-minutes of user time (``time``), with both flows, extraction, DRC and LVS of the ten
configurations, the supply-reach test and the seven planted faults included.

A second clean-clone run, of the final commit, was green in 28 min 21 s and 88.4 CPU-minutes of user
time, with the same figures. The machine ran slower: ``wake`` took 159 to 174 s, ``function`` 211 to
241 s, the eight-word ``function`` 494 to 504 s, still over its budget, and all decks with an analysis
time 3,340 s with the model benches at 941 s, so all simulation took about 74 CPU-minutes.

A third clean-clone run of the same code read the eight-word ``function`` at 487 to 531 s. A run of its
first 400 ns at tt with ngspice's full accounting (``rusage all``) took 67.8 s: 40.3 s loading the
devices, 13.4 s factoring and 3.4 s solving the matrix of 3,408 equations, over 20,232 time points at
3.0 Newton iterations each. The deck is 2.44 us long, because each of the eight words is held
READY_CYCLES + 1 cycles after wake-up, so at 20 ps it takes about 122,000 time points, and at that rate
about 410 s with the machine to itself. Sharing the machine with the rest of the configuration puts it
near its 480 s budget or over it.

A clean-clone run of 2026-12-24 came after ``compression`` began to read the switch voltages from a
second transient a word without device bypass, to the end of the step at the stated maximum
(``doc/transient_accuracy.rst``). That transient took 6.6 to 8.4 s a word in the 2-bit deck and 11.6
to 16.3 s in the 3-bit deck, about 170 s in all. The run was green in 34 min 11 s and 103.8 CPU-minutes
of user time, and the machine ran slower than on 2026-12-23 throughout: ``wake`` took 149 to 155 s,
``function`` 223 to 253 s, the eight-word ``function`` 586 to 614 s, ``compression`` 159 to 163 s and
its 3-bit deck 156 to 169 s (the transients with bypass alone 30 to 35 s a word in the 2-bit deck,
against 26 to 29 s before). The long decks and the supply decks took 4,033 s and the model benches
1,141 s, so all simulation took about 88 CPU-minutes.

These changes were made for CPU:

- Both sequencers are simulated with their wiring capacitance to ground, each net's capacitance summed
  into one capacitor. That took the eight-word run from 580 to 385 s at tt on a quiet machine, the
  2-bit ``function`` from 221 to 168 s and ``wake`` to 200 s, with the phase figures unchanged to
  0.002 deg.
- The eight words' IIP3 takes two tones at +10 dBm alone, since the 0 dBm tones read 11 to 14 dB higher
  on every word at tt. That took the 3-bit model bench from 186 to about 150 s a corner.
- No 3-bit deck repeats a 2-bit deck at full length: wake-up comes from the first word of the
  eight-word run, supply current from a short deck with no RF tone, compression runs word 000 with the
  swap straight and crossed rather than eight words, and the switch voltages are read inside the
  compression decks.
- ``wake`` takes its supply current over 4 held cycles instead of 16 and ends at 1.02 us instead of
  1.77 us. At tt 4 cycles read 2.423 uA against 2.428 uA over 16, with the wake-up figure unchanged,
  and the deck went from 315 to 197 s side by side with the same load.

A 25 ps step for the eight-word run was tried and not kept, because it read the slowest settling 156 ns
at ff_hot against 41 ns at 20 ps. Running the 3-bit configuration on 3 cores took the eight-word run to
620 to 634 s and CI to 33.6 minutes, so it was not kept either.

The 60 CPU-minute budget is out of reach with these benches. The rows hold every corner on the
extracted netlists, and ``make convergence`` set the steps (20 ps for ``wake`` and ``function``, 10 ps
for ``compression``). The transients then simulate 1.02 us of ``wake``, 1.44 us of ``function`` and
2.44 us of the eight-word ``function`` at each of three corners, which at the 130 to 200 s a
microsecond seen here is at least 2,400 s. With compression (540 s), the model benches and the fault
that repeats one (956 s) and the short decks, that is already about 68 CPU-minutes before any load on
the machine.

The long benches set ``minutes = 30``, so that a machine several times slower still finishes them.
