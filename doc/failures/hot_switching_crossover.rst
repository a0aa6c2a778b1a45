No off switch near the drivers' crossover
=========================================

Symptom
  The first ``hot_switching_post`` failed at tt with "no switch is off from 109.836 ns to 110.246 ns,
  so vgs_off can't be read", 10 ns after every bit had flipped.

Cause
  The post script counts a device as on when its gate sits more than half the supply above its channel,
  averaged over one RF period. Through the change the gates of the stacks that turn on rise while those
  of the stacks that turn off still fall, each through its 40 kohm feed, and for some periods every
  device counts as on.

Fix
  Through the change a period with no off device gives no off-gate voltage, and the post fails only if
  no period of the record has one. The steady windows before and after the change still require both
  an off and an on device, as the compression steps do.
