Device bypass misread the switch voltages
=========================================

Symptom
  ``compression`` judged the switch voltages at the stated maximum input with device bypass on. A copy
  of the deck with bypass off, every other line unchanged, read the largest forward p-well voltage at
  +4 dBm 12 to 38 mV lower and the largest judged voltage 6 to 20 mV lower, over both variants and the
  three corners. At ss_cold the 2-bit forward voltage read 0.298 V with bypass and 0.259 V without, so
  the 2 mV of margin to 0.3 V was the error's, and the input where it reaches 0.3 V read +4.1 dBm
  instead of +5.3 dBm. ``make hot-switching`` read the forward voltage through a word change up to
  34 mV high the same way.

Cause
  Bypass keeps a device's last evaluation while its terminal voltages move less than the tolerance.
  The p-wells, the stack mid nodes and the gates sit behind 20 to 40 kohm and carry almost no DC
  current, so a bypassed device leaves them where they were and the error builds up over the held
  step. The error was on the safe side of both limits at +4 dBm, but not by design: with bypass the
  reverse junction voltage read low, and above +10 dBm the drain-source voltage read up to 10 mV low.

Fix
  ``compression`` runs two transients a word: one without bypass to the end of the step at the stated
  maximum, which gives the judged voltages, and one with bypass over the whole plan, which gives the
  gain of every step. ``hot_switching`` runs without bypass. The stated maximum input was restated
  from the readings without bypass, from +4 to +5 dBm (``doc/transient_accuracy.rst``, "Device bypass
  and the switch voltages").
