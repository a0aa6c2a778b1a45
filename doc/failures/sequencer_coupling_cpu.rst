Eight-word function run over its CPU budget
===========================================

Symptom
  The first ``function`` run of ``clasp_beam_shifter3`` took 580 s of ngspice CPU at tt, over the
  480 s budget of a long deck, although it simulates 2.44 us against the 1.44 us of the 2-bit run
  (221 s). It read an RMS phase error of 0.35 deg and a wake-up of 0.405 us.

Cause
  The extracted sequencer, not the RF path. In a 0.3 us cut of the run, the same deck took 79 s with
  the routed ``sequencer3`` and 7 s with its three bits driven by sources, and 58 s and 67 s with the
  RF tone or the clock stopped, so the cost is there whether the logic moves or not. Magic gives the
  sequencer 1,927 capacitors, most of them between two signal nets. Taking them out cut the 0.3 us run
  to 52 s. A coarser step was tried first: 25 ps took 455 s, and 30 ps took 420 s and failed the
  reference hold check, with 2.6 deg of numerical jitter 22 ns after ``en``.

Fix
  ``layout/grounded_coupling.tcl`` places every capacitor of the extracted sequencer from each of its
  nets to vss and sums each net's capacitance into one capacitor, and both models configurations
  simulate that netlist (``make extract``). That keeps 691 of Magic's 489 fF for ``sequencer3`` (a
  coupling capacitor counts on both of its nets) on 257 capacitors. At tt the eight-word run took
  385 s and read 0.350 deg and 0.405 us, the 2-bit ``function`` 168 s (0.359 deg, as before) and
  ``wake`` 200 s (0.404 us). The 2-bit supply current read 2.43 uA against 2.62 uA. The likely cause
  is the coupling from the clock and word pins into the sequencer, which now goes to ground, but it
  was not traced further. The macro's own supply-current row keeps Magic's full extraction.

  In the first clean-clone CI run with this netlist the three eight-word runs still took 655 to 685 s,
  and in a sign-off run on 4 cores 487 to 531 s, although the same deck took 385 s with two other
  transients beside it. A 25 ps step took 315 to 324 s, but it read the slowest settling 156 ns at
  ff_hot against 41 ns at 20 ps, from numerical jitter near the 2 deg line, and was not kept. With the
  3-bit configuration on 3 cores the runs took 620 to 634 s and the whole of CI 33.6 minutes, so it runs
  on all cores again. The eight-word run stays over its budget in CI, and signoff/pending says so
  (``doc/cpu_time.rst``).
