First-cut figures against the plan
==================================

The first cut of the whole circuit was run at all three corners on the schematic
(``signoff run signoff/clasp_beam_shifter.toml``, 2026-12-22). This page compares the figures at tt with
the expectations of the plan and explains the ones that differ by much.

============================== ================= ==============
Figure at tt                   Plan expectation  First cut
============================== ================= ==============
Insertion loss, worst          near 1.5 dB       1.57 dB
RMS phase error, band          under 2 deg       0.09 deg
RMS phase error, transient     under 2 deg       0.16 deg
Return loss, worst             above 15 dB       22.0 dB
Input P1dB, worst state        near +9 dBm       +15.3 dBm
Wake-up                        near 1.1 us       0.71 us
Supply current                 near 5 uA         1.00 uA
============================== ================= ==============

Input P1dB
----------

The plan took the off shunt stack to turn on when the swing across each device reaches about a
threshold voltage. The gates and bodies of the off devices are fed through 40 kohm, so at 2.44 GHz they
follow the average of drain and source, and each device only turns on at about twice that swing. The
per-word figures from the ``compression`` run agree with the stack as the limit: word 00, where both
shunt stacks are off, compresses first (+15.3 dBm), and word 11, where both are on, last. At ss_cold word 11 is
still linear at +22 dBm, the top of the sweep.
No separate run of the stack alone was made.

Wake-up
-------

The sequencer loads the word on the eleventh clock edge after en, 0.68 us after en rises. The plan
added 0.35 us of gate settling after that. The phase, however, only moves while a switch gate crosses its
threshold region, so it comes within 2 degrees of its final value about 40 ns after the load, although
the gate nodes themselves settle with a 36 ns time constant.

Supply current
--------------

The plan counted 0.4 uA for each clocked register. In the sequencer only the two synchroniser registers
and the clock-gate latch see the free-running clock once ready has risen, so the logic draws less than
the plan assumed. At ff_hot leakage raises the figure to 1.71 uA (that corner is not judged).

Transient against S-parameter phase error
-----------------------------------------

The ``function`` bench gives 0.16 deg at tt, where ``sparam`` gives 0.09 deg over the band. In the first
runs the two disagreed by more than a degree. The cause was the operating point of the ``.sp`` and
sizing runs, upset by the well junction diodes (``doc/failures/well_junction_newton.rst``). A transient
of the RF path alone and an AC analysis of the same deck then agreed within 0.3 deg on the relative phase
of word 10. On the earlier element values, a ``function`` run with a 10 ps step cap gave the same error
as the 20 ps of the bench (1.47 against 1.46 deg). The absolute insertion phase of the transient lies
about 4 deg behind the AC one for words 00 and 10 alike, which is the Gear integration at 20 ps.
