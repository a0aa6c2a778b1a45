Floating mid node of the off shunt stacks
=========================================

Symptom
  ``compression`` read the largest forward p-well voltage of the switches at +4 dBm as 0.25 V at tt and
  0.29 V at ss_cold, on a 30 ns step. With the step held 200 ns it read 0.254 V and 0.364 V, and with
  a steady tone held 2 us it settled at 0.33 V (tt) and 0.41 V (ss_cold). Over the same time the gain
  moved by less than 0.001 dB. At ss_cold a steady tone of -6 dBm settled at 0.39 V after 800 ns, and
  one of -12 dBm was still rising through 0.35 V at 2 us.

Cause
  The node between the two devices of each shunt stack (m_p and m_n of hplp45 and hplp90) has no DC
  path. Every other RF node of a core has its 20 kohm bleed to vss. Under RF in the off state the node
  charges negative by rectification (-0.05 V after 50 ns at +4 dBm and tt, -0.19 V after 600 ns), until
  the p-well junctions at the node conduct enough to hold it. That sets the forward voltage at the
  junction's conduction, about 0.33 to 0.42 V, at nearly any input, and only the time to get there
  depends on the input. The mid nodes of the swap's stacks (ma_p, ma_n, mb_p, mb_n of cross180) have
  no bleed either.

Fix
  Not made. A bleed from each stack's mid node to vss, as on the T nodes, would give the node a DC level
  and a time constant of nanoseconds. It changes the drawn cores and the swap, so the network solve,
  the layout, the extraction and every row of both variants must be run again. Until then no input
  keeps a steady tone within the kit's forward range, the forward rows at the stated maximum input stand
  in signoff/pending, and ``compression`` holds its step at the stated maximum for 1.2 us so that it
  reads the settled voltages.
