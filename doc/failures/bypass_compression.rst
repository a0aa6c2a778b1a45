Device bypass skewed P1dB at fine steps
=======================================

Symptom
  At ss_cold ``compression`` gave a worst-word P1dB of 14.637, 14.911, 14.955 and 14.583 dBm at 20, 10,
  5 and 2.5 ps. The figure rose towards convergence and then fell again at the finest step, although the
  linear gain converged smoothly (-2.082, -1.751, -1.696 and -1.685 dB).

Cause
  Device bypass (``bypass=1``). A copy of the deck without it gave 14.682, 14.960, 15.086 and 15.129 dBm,
  converging towards about 15.15 dBm, with the same linear gain. With bypass every figure reads low, and
  the error grows as the step shrinks, probably because smaller steps leave more devices under the bypass
  tolerance.

Fix
  ``compression`` runs at 10 ps, where the step sets most of the error (0.24 dB low against 0.19 dB
  without bypass). Without bypass, 5 ps would read 0.06 dB low for about 10 % more run time than with it.
  ``wake`` and ``function`` keep bypass, since without it both stopped at the first falling clock edge
  after ``en``.
