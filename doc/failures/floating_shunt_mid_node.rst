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
  A 20 kohm res_high_po from each stack's mid node to vss, as on the cores' other RF nodes, in both
  cores (xrbm_p, xrbm_n) and in the swap (xrbma_p, xrbma_n, xrbmb_p, xrbmb_n). The node now settles in
  a few ns. On the schematic at ss_cold and +4 dBm the forward voltage read 0.265 V both after a 200 ns
  hold and after a 1.2 us hold, against 0.41 V settled without the bleeds, so ``compression`` holds the
  stated maximum input for 200 ns.
