Switch junction perimeters counted twice
========================================

Symptom
  A read-through of the cores before sign-off found pd and ps of the switches at twice the perimeter of
  their diffusion strips (1016 um for a 48-finger series switch).

Cause
  pd and ps had been written as twice the summed perimeter of the diffusion strips of each terminal
  (24 strips of 10 x 0.58 um for a series switch). Once the model takes the gate edges out, that left
  about 540 um of sidewall on each junction where about 28 um is drawn, some 50 fF too much on every
  x and T node.

Fix
  pd and ps are 508 um for the series switches and 254 um for each stack device, and the network was
  solved again (``doc/network_sizing.rst``).
